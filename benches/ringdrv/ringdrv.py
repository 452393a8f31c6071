#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ringdrv.py: pad duty at 3.2 and 1.6 GHz, ring to pads
# ------------------------------------------------------------------------------------------------
import argparse
import queue
import resource
import shutil
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import duty  # noqa: E402
import spice  # noqa: E402

DECK = HERE / "ringdrv.sp"
BANDS = 64
CELLS = 63
CODE = 32

# ---- band and maximum step by corner and rate ---------------------------------------------------
# The band puts the ring near each rate at code 32. Each step is fixed in advance at no more than
# 0.8 of the smallest step at which this deck has stopped at that corner, at either rate, judged
# by the stop rate over the bench's points and benches/ringdrv/heldout_*.csv
# (doc/notes/ringdrv-fixed-step.md). 3.2 GHz runs at 5 ps everywhere, 60 steps a cycle or more.
# Choose again whenever an HBT block changes. A stopped run fails the bench and is never rerun.
#
#   corner       band at 3.2, 1.6 GHz   step at 3.2, 1.6 GHz     smallest step stopped at
CHOICE = {
    "tt":       ((11, 44),              (5e-12, 6e-12)),        # 7.5 ps (3.2 GHz side)
    "ss_hot":   ((3, 34),               (5e-12, 8e-12)),        # 10 ps (3.2 GHz side)
    "ff_cold":  ((17, 56),              (5e-12, 10e-12)),       # none up to 12.5 and 15 ps
}


class BenchError(spice.BenchError):
    pass


def choice(name):
    if name not in CHOICE:
        raise BenchError(f"the ringdrv deck has no band or step for corner {name!r} "
                         f"(known: {', '.join(sorted(CHOICE))})")
    return CHOICE[name]


def check_point(band, code, step):
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise BenchError(f"band {band!r} is not one of 0..{BANDS - 1}")
    # the deck writes idac's cells as an on group and an off group, and m = 0 is no instance
    if not (isinstance(code, int) and 1 <= code <= CELLS - 1):
        raise BenchError(f"DAC code {code!r} is not one of 1..{CELLS - 1}")
    if not 0.5e-12 <= step <= 50e-12:
        raise BenchError(f"step {step!r} s is outside 0.5 to 50 ps")


# ---- deck inputs --------------------------------------------------------------------------------
def setup_text(where, runs, code=CODE):
    """The include that ringdrv.sp reads: models, blocks, rails, the DAC code, and a (band, step)
    for each rate. A single run writes the 3.2 GHz record alone."""
    if len(runs) not in (1, 2):
        raise BenchError(f"{len(runs)} runs: the deck takes one or two")
    for band, step in runs:
        check_point(band, code, step)
    (band_3g2, step_3g2), (band_1g6, step_1g6) = runs[0], runs[-1]
    return "\n".join([
        f"* ringdrv deck, corner {where['name']}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f".param vdd = {where['vdd']:.6g} vdd25 = {where['vdd25']:.6g}",
        f".param code = {code}",
        f".csparam band_3g2 = {band_3g2}",
        f".csparam band_1g6 = {band_1g6}",
        f".csparam step_3g2 = {step_3g2:.6e}",
        f".csparam step_1g6 = {step_1g6:.6e}",
        f".csparam rates = {len(runs)}",
        ""])


def run_deck(folder, where, runs, code=CODE):
    """One ngspice session of the deck in folder: CPU seconds. A 'timestep too small' raises
    spice.NumericalStop with its device and time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, folder / "ringdrv.sp")
    (folder / "setup.sp").write_text(setup_text(where, runs, code))
    _, cpu = spice.run(folder, "ringdrv.sp", label="ringdrv")
    return cpu


# ---- held-out points ----------------------------------------------------------------------------
def read_points(path):
    """(band, code) lines of a points file; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such points file")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = [word.strip() for word in line.split(",")]
        try:
            band, code = (int(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}:{number}: {line!r} is not 'band, code'") from None
        check_point(band, code, 5e-12)
        points.append((band, code))
    if not points:
        raise BenchError(f"{path}: no points")
    return points


def stop_rate(points, step, folder, where, workers):
    """Each point's 3.2 GHz run alone at the given step, in a folder of its own: [(band, code,
    outcome)], where outcome is the frequency in Hz or ('stopped', device, time)."""
    jobs, outcomes, lock = queue.Queue(), {}, threading.Lock()
    for point in points:
        jobs.put(point)

    def work():
        while True:
            try:
                band, code = jobs.get_nowait()
            except queue.Empty:
                return
            place = Path(folder) / f"b{band}_c{code}_s{step * 1e12:g}"
            try:
                run_deck(place, where, [(band, step)], code)
                record = duty.read_record(place / "ringdrv_3g2.txt")
                outcome = duty.duty(record["time"], record["vpad"])[1]
            except spice.NumericalStop as stop:
                outcome = ("stopped", stop.device, stop.time_s)
            except (spice.BenchError, duty.RecordError) as error:
                outcome = ("failed", str(error), None)
            with lock:
                outcomes[(band, code)] = outcome

    threads = [threading.Thread(target=work) for _ in range(min(workers, len(points)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return [(band, code, outcomes[(band, code)]) for band, code in points]


def held_out(arguments):
    where = spice.corner("the ringdrv deck's held-out points")
    points = read_points(arguments.points)
    step = arguments.step_ps * 1e-12
    found = stop_rate(points, step, arguments.folder, where, spice.workers())
    stops = 0
    for band, code, outcome in found:
        if isinstance(outcome, tuple):
            stops += outcome[0] == "stopped"
            kind, device, when = outcome
            at = f" at {when * 1e9:.3f} ns" if when is not None else ""
            print(f"band {band:2d} code {code:2d}: {kind} in {device}{at}")
        else:
            print(f"band {band:2d} code {code:2d}: {outcome / 1e9:.4f} GHz")
    failed = sum(isinstance(outcome, tuple) and outcome[0] == "failed" for _, _, outcome in found)
    print(f"corner = {where['name']}, step_ps = {arguments.step_ps:g}, points = {len(found)}, "
          f"stops = {stops}, failed = {failed}, cpu_min = {spice.CPU.seconds / 60:.2f}")
    return 1 if failed else 0


# ---- bench --------------------------------------------------------------------------------------
def bench():
    where = spice.corner("the ringdrv bench")
    bands, steps = choice(where["name"])
    folder = Path(where["dir"])
    run_deck(folder, where, list(zip(bands, steps)))
    figures = [("band_3g2", str(bands[0])), ("band_1g6", str(bands[1])), ("code", str(CODE)),
               ("step_3g2_ps", f"{steps[0] * 1e12:g}"), ("step_1g6_ps", f"{steps[1] * 1e12:g}")]
    figures += duty.figures(folder)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures.append(("cpu_min", f"{(spice.CPU.seconds + own.ru_utime + own.ru_stime) / 60:.3f}"))
    for key, value in figures:
        print(f"{key} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ringdrv bench; with --points, held-out points' stop rate")
    parser.add_argument("--points", help="a file of 'band, code' lines, run at 3.2 GHz's slot alone")
    parser.add_argument("--step-ps", type=float, help="the maximum step of every held-out point")
    parser.add_argument("--folder", help="where the held-out points' run folders go")
    arguments = parser.parse_args(argv)
    try:
        if arguments.points is None:
            return bench()
        if arguments.step_ps is None or arguments.folder is None:
            raise BenchError("--points needs --step-ps and --folder")
        return held_out(arguments)
    except (spice.BenchError, duty.RecordError, OSError) as error:
        print(f"ringdrv failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
