#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ring.py: Tarcs ring tuning curves and band headroom
# ------------------------------------------------------------------------------------------------
import itertools
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringfig  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring" / "ring.sp"
CELLS = ["bias", "gmprop", "idac", "ring", "bandcap", "lshv", "ccspd", "cmlbuf", "div2", "drv"]

WORKERS = 4
RATES = (1.6e9, 2.0e9, 2.4e9, 2.8e9, 3.2e9)
LOOP_RATE = 3.2e9

# time base of a point, in ring cycles of the estimated period
STEPS = 50                  # time steps a cycle, and at most
STEP_MAX = 10e-12           # 10 ps: the divider's and driver's edges (a longer step costs more Newton iterations)
SETTLE = 1.6                # start-up: the kick and the first two crossings (the third comes at 2.5)
PERIODS = 3                 # whole periods measured
SLACK = 1.2                 # the run lasts as if the ring were this much slower than estimated
KICK = "200u"               # 20 fC from N1 into P1 over 100 ps

# period estimate: tt, code 0, linear in the band capacitance; a higher code and a faster corner
# shorten it (only the step and the run length follow it, never a figure)
PERIOD_FAST = 0.29e-9
PERIOD_SLOW = 0.95e-9
CODE_SPAN = 0.13
CORNER_SPEED = {"tt": 1.0, "ss_hot": 0.75, "ff_cold": 1.15}


LOCK = threading.Lock()


class BenchError(Exception):
    pass


# ---- corner and points --------------------------------------------------------------------------
def corner():
    """The corner that signoff names, from its environment."""
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "name": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vdd25": "SIGNOFF_VDD25"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim ... ring)")
        found[key] = value
    found["vdd"], found["vdd25"] = float(found["vdd"]), float(found["vdd25"])
    return found


def period_estimate(band, code, name):
    period = PERIOD_FAST + (PERIOD_SLOW - PERIOD_FAST) * band / (ringfig.BANDS - 1)
    return period / (1 + CODE_SPAN * code / ringfig.TOP) / CORNER_SPEED.get(name, 1.0)


def setup_text(band, code, where, scale=1.0):
    """The include that ring.sp reads: models, blocks, rails, the point and its time base."""
    if not (isinstance(band, int) and 0 <= band < ringfig.BANDS):
        raise BenchError(f"band {band!r} is not one of 0..{ringfig.BANDS - 1}")
    if not (isinstance(code, int) and 0 <= code <= ringfig.TOP):
        raise BenchError(f"DAC code {code!r} is not one of 0..{ringfig.TOP}")
    period = period_estimate(band, code, where["name"])
    step = scale * min(period / STEPS, STEP_MAX)
    settle = SETTLE * period
    stop = settle + (PERIODS + 1) * period * SLACK
    return "\n".join([
        f"* ring point: band {band}, code {code}, corner {where['name']}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f".param vdd = {where['vdd']:.6g} vdd25 = {where['vdd25']:.6g}",
        f".param band = {band} code = {code}",
        f".param step = {step:.4e} stop = {stop:.4e} settle = {settle:.4e} periods = {PERIODS}",
        f".param kick = {KICK}",
        f".param nodes = {0 if 'nodeset' in where else 1}",
        f'.include "{where["nodeset"]}"' if "nodeset" in where else "",
        ""])


def ngspice(folder, log):
    """ngspice -b ring.sp in folder, its output in log: (text, exit code, CPU seconds)."""
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    return log.read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def numbers(text):
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def run_point(folder, band, code, where):
    """One point in its worker's folder: f (Hz), CTRL's sink current (A), CTRL's voltage (V), the
    step count a ring cycle and the CPU time of the ngspice run (s). A run that stops with
    'timestep too small' is run again at another step, up to four times
    (doc/notes/ring-bench-timestep.md)."""
    for attempt, scale in enumerate(SCALES):
        try:
            return run_once(folder, band, code, where, scale, attempt)
        except Retry as stopped:
            with LOCK:
                run_point.retries += 1
                run_points.cpu_s += stopped.cpu
            last = stopped
    raise BenchError(str(last))


run_point.retries = 0
SCALES = (1.0, 0.9, 0.8, 1.1, 0.95)


class Retry(BenchError):
    pass


def run_once(folder, band, code, where, scale, attempt=0):
    (folder / "setup.sp").write_text(setup_text(band, code, where, scale))
    log = folder / (f"b{band}_c{code}" + (f"_retry{attempt}" if attempt else "") + ".log")
    text, returncode, cpu = ngspice(folder, log)
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if any("Timestep too small" in line for line in bad):
        stopped = Retry(f"band {band}, code {code}: ngspice stopped ({bad[0].strip()}); see {log}")
        stopped.cpu = cpu
        raise stopped
    if returncode != 0 or bad:
        raise BenchError(f"band {band}, code {code}: ngspice failed ({bad[0] if bad else 'exit ' + str(returncode)}); see {log}")
    found = numbers(text)
    try:
        f, isink, vctrl = found["f_hz"], found["isink_a"], found["vctrl_v"]
    except KeyError as missing:
        raise BenchError(f"band {band}, code {code}: no {missing.args[0]} in {log}")
    if not f > 0:
        raise BenchError(f"band {band}, code {code}: the ring did not run (f = {f}); see {log}")
    step = scale * min(period_estimate(band, code, where["name"]) / STEPS, STEP_MAX)
    return f, isink, vctrl, 1 / (f * step), cpu


def write_nodeset(folder, where):
    """The operating point at mid-band and mid-code, as .nodeset lines for every point's operating
    point (about 60 Newton iterations in place of 570 with gmin stepping)."""
    place = folder / "nodes"
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, place / "ring.sp")
    (place / "setup.sp").write_text(setup_text(ringfig.BANDS // 2, ringfig.MID, where))
    text, returncode, cpu = ngspice(place, place / "ring.log")
    run_points.cpu_s += cpu
    saved = place / "nodes.txt"
    if returncode != 0 or not saved.exists():
        raise BenchError(f"no operating point for the nodeset; see {place / 'ring.log'}")
    # the band bank, its level shifters and the DAC cells differ from point to point: left free
    differs = re.compile(r"(?i)v\((xband|xlshv|xidac|b[0-5]\)|bh[0-5]\)|t[0-9]+\))")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in saved.read_text().splitlines()
             if line.startswith(".ic ") and not differs.search(line)]
    (folder / "nodeset.sp").write_text("* ring bench: nodeset from the operating point at band 32, code 32\n"
                                       + "\n".join(lines) + "\n")
    where["nodeset"] = str(folder / "nodeset.sp")


def run_points(points, folder, workers=WORKERS, where=None):
    """Runs (band, code) points of the ring deck (benches/ring/ring.sp) at the corner that signoff
    names, as `workers` parallel ngspice runs of one thread each, each in its own folder under
    `folder` (w0, w1, ...). Returns one (f in Hz, CTRL's sink current in A, CTRL's voltage in V) a
    point, in the order given. The CPU seconds and the smallest step count a cycle are added to
    run_points.cpu_s and kept in run_points.steps_min."""
    where = where or corner()
    folder = Path(folder)
    if "nodeset" not in where:
        write_nodeset(folder, where)
    todo = queue.Queue()
    for index, point in enumerate(points):
        todo.put((index, point))
    results = [None] * len(points)
    errors = []

    def worker(k):
        place = folder / f"w{k}"
        place.mkdir(parents=True, exist_ok=True)
        shutil.copy(DECK, place / "ring.sp")
        while not errors:
            try:
                index, (band, code) = todo.get_nowait()
            except queue.Empty:
                return
            try:
                results[index] = run_point(place, band, code, where)
            except BenchError as error:
                errors.append(error)

    threads = [threading.Thread(target=worker, args=(k,)) for k in range(max(1, min(workers, len(points))))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    run_points.cpu_s += sum(r[4] for r in results)
    run_points.steps_min = min([run_points.steps_min] + [r[3] for r in results])
    return [r[:3] for r in results]


run_points.cpu_s = 0.0
run_points.steps_min = math.inf


# ---- the band rule on measured points ------------------------------------------------------------
def measure(curves, points, folder, workers, where, extra=None):
    new = sorted({p for p in points if p[1] not in curves.get(p[0], {})})
    for (band, code), (f, isink, vctrl) in zip(new, run_points(new, folder, workers, where)):
        curves.setdefault(band, {})[code] = f
        if extra is not None:
            extra[(band, code)] = (isink, vctrl)
    return curves


def fill(curves, rule, folder, workers, where, extra=None):
    """Runs rule(curves) until it no longer asks for a missing point, measuring each round's
    missing points together."""
    while True:
        wanted = set()
        try:
            rule(curves, wanted)
        except ringfig.Missing as missing:
            wanted.add((missing.band, missing.code))
        if not wanted:
            return curves
        measure(curves, wanted, folder, workers, where, extra)


def lock_point(target, folder, workers=WORKERS, curves=None, where=None, extra=None):
    """Band and lock code for a target ring frequency (Hz) at the corner that signoff names, by the
    logic's rule (ringfig.choose_band with the nearest DIV counts): the band search's bands at
    mid-code, the chosen band at codes 0 and 63, then the two codes around the lock code, between
    which the code is interpolated. Runs only the points that `curves` (band -> {code: Hz}, filled
    in place) does not hold; `extra`, if given, gets (CTRL's sink in A, CTRL in V) of each new
    point. Returns (band, code as a float, curves)."""
    where = where or corner()
    curves = {} if curves is None else curves

    def rule(held, wanted):
        band, _ = ringfig.choose_band(held, target)
        for code in (0, ringfig.MID, ringfig.TOP):
            if code not in held.get(band, {}):
                wanted.add((band, code))

    fill(curves, rule, folder, workers, where, extra)
    # the curve bows between 0, 32 and 63: measure around the estimate until the two codes that
    # bracket the lock code are both measured (at most three rounds)
    for _ in range(3):
        band, code = ringfig.choose_band(curves, target)
        low = min(max(int(math.floor(code)), 0), ringfig.TOP - 1)
        if low in curves[band] and low + 1 in curves[band]:
            break
        measure(curves, [(band, low), (band, low + 1)], folder, workers, where, extra)
    band, code = ringfig.choose_band(curves, target)
    return band, code, curves


# ---- bench ----------------------------------------------------------------------------------------
def rate_name(rate):
    return f"{rate / 1e9:.1f}".replace(".", "g")


def main():
    start = time.time()
    try:
        where = corner()
        folder = Path(where["dir"])
        curves, extra = {}, {}

        # every band at both ends of the DAC
        measure(curves, [(band, code) for band in range(ringfig.BANDS) for code in (0, ringfig.TOP)],
                folder, WORKERS, where, extra)

        # mid-code wherever the band rule can look, under every reading of its counts
        def rule(held, wanted):
            for rate in RATES:
                for ups in itertools.product((False, True), repeat=ringfig.COUNTS):
                    try:
                        ringfig.choose_band(held, rate, ups)
                    except ringfig.Missing as missing:
                        wanted.add((missing.band, missing.code))

        fill(curves, rule, folder, WORKERS, where, extra)

        # the loop's rate: the nominal choice and the codes around its lock code
        band_loop, code_loop, _ = lock_point(LOOP_RATE, folder, WORKERS, curves, where, extra)

        overlap, overlap_band = ringfig.worst_overlap(curves)
        worst, each = ringfig.worst_headroom(curves, RATES)
    except (BenchError, ringfig.Missing, ValueError, OSError) as error:
        print(f"ring bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    with open(folder / "tuning.csv", "w") as out:
        out.write(f"# ring bench, {where['name']}: band, DAC code, f (Hz), CTRL sink (A), CTRL (V)\n")
        for band in sorted(curves):
            for code in sorted(curves[band]):
                isink, vctrl = extra.get((band, code), (math.nan, math.nan))
                out.write(f"{band},{code},{curves[band][code]:.6e},{isink:.4e},{vctrl:.4f}\n")

    f = lambda band, code: curves[band][code]  # noqa: E731
    low_code = max([c for c in curves[band_loop] if c <= code_loop and c < ringfig.TOP], default=0)
    high_code = min(c for c in curves[band_loop] if c > low_code)
    print(f"f_low_ghz = {f(ringfig.BANDS - 1, 0) / 1e9:.4f}")
    print(f"f_high_ghz = {f(0, ringfig.TOP) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_worst_band = {overlap_band}")
    print(f"step_fast_pct = {100 * (f(0, 0) - f(1, 0)) / f(0, 0):.2f}")
    print(f"span_fast_pct = {100 * (f(0, ringfig.TOP) - f(0, 0)) / f(0, 0):.2f}")
    print(f"headroom_pct = {worst:.2f}")
    for rate in RATES:
        room, band, code = ringfig.worst_choice(curves, rate)
        nominal_band, nominal_code = ringfig.choose_band(curves, rate)
        name = rate_name(rate)
        print(f"headroom_{name}_pct = {room:.2f}")
        print(f"band_{name} = {nominal_band}")
        print(f"code_{name} = {nominal_code:.2f}")
        print(f"band_{name}_worst = {band}")
    print(f"band_loop = {band_loop}")
    print(f"code_loop = {code_loop:.3f}")
    print(f"code_loop_low = {low_code}")
    print(f"f_loop_low_ghz = {f(band_loop, low_code) / 1e9:.5f}")
    print(f"code_loop_high = {high_code}")
    print(f"f_loop_high_ghz = {f(band_loop, high_code) / 1e9:.5f}")
    sinks = [extra[p][0] for p in extra]
    print(f"isink_min_ua = {1e6 * min(sinks):.2f}")
    print(f"isink_max_ua = {1e6 * max(sinks):.2f}")
    print(f"vctrl_min_v = {min(v for _, v in extra.values()):.4f}")
    print(f"vctrl_max_v = {max(v for _, v in extra.values()):.4f}")
    print(f"points = {sum(len(c) for c in curves.values())}")
    print(f"steps_min = {run_points.steps_min:.1f}")
    print(f"retries = {run_point.retries}")
    print(f"cpu_min = {run_points.cpu_s / 60:.2f}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
