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

WORKERS = 3                 # parallel ngspice runs: CI runs three corners of this bench beside the loop bench
WORKERS_SETTING = "RING_WORKERS"    # environment override of WORKERS for runs on a shared machine
RATES = (1.6e9, 2.0e9, 2.4e9, 2.8e9, 3.2e9)
LOOP_RATE = 3.2e9

# time base of a point, in ring cycles of the estimated period
STEPS = 50                  # time steps a cycle, and at most
STEP_MAX = 10e-12           # 10 ps: the divider's and driver's edges (a longer step costs more Newton iterations)
# At 125 C the whole deck's Newton iteration diverges at steps near 10 ps (every point at 9 ps or less
# ran, bands 17 and up at 10 ps nearly all stopped: doc/notes/ring-ss-hot-stop.md), so 7 ps there.
STEP_MAX_CORNER = {"ss_hot": 7e-12}
SETTLE = 1.6                # start-up: the kick and the first two crossings (the third comes at 2.3 to 2.5)
PERIODS = 3                 # whole periods measured (two alias the dividers' load pattern)
SLACK = 1.2                 # the run lasts as if the ring were this much slower than estimated
SLACK_MEASURED = 1.04       # the same, where the estimate rests on measured points of this corner
KICK = "200u"               # 20 fC from N1 into P1 over 100 ps
BATCH = 16                  # points a ngspice session at most (one parse for them all)
SESSION_MIN = 4             # a round's points are not spread thinner than this over the workers

# period estimate before any point of the corner is measured: tt, code 0, linear in the band
# capacitance; a higher code and a faster corner shorten it (only the step and the run length
# follow an estimate, never a figure)
PERIOD_FAST = 0.29e-9
PERIOD_SLOW = 0.95e-9
CODE_SPAN = 0.13
CORNER_SPEED = {"tt": 1.0, "ss_hot": 0.85, "ff_cold": 1.15}
ANCHORS = (0, 21, 42, 63)   # bands measured first, at codes 0 and 63, to calibrate the estimate

# Operating points for the nodesets, at band 32: one a DAC code group. A point's own code group
# sets every node, the band bank's and the level shifters' included, so its operating point takes
# about 20 Newton iterations in place of 60 (a band bank in the wrong state costs a few; a DAC in
# the wrong state sends it into gmin stepping, and free level shifters cost about 40).
REFERENCE_BAND = ringfig.BANDS // 2
REFERENCE_CODES = (0, ringfig.MID, ringfig.TOP)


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
    found["measured"] = {}
    return found


def check_point(band, code):
    if not (isinstance(band, int) and 0 <= band < ringfig.BANDS):
        raise BenchError(f"band {band!r} is not one of 0..{ringfig.BANDS - 1}")
    if not (isinstance(code, int) and 0 <= code <= ringfig.TOP):
        raise BenchError(f"DAC code {code!r} is not one of 0..{ringfig.TOP}")


def code_factor(code):
    return 1 + CODE_SPAN * code / ringfig.TOP


def period_estimate(band, code, where):
    """(period in s, measured): from this corner's measured points where it can, else from the
    table. A band with two measured codes is interpolated (or extrapolated) linearly in f; a band
    with one is scaled by the code span; otherwise the code-0 periods of the nearest measured bands
    either side are interpolated linearly in the band."""
    measured = where.get("measured", {})
    codes = sorted(c for (b, c) in measured if b == band)
    if code in codes:
        return 1 / measured[(band, code)], True
    if len(codes) >= 2:
        below = [c for c in codes if c < code]
        above = [c for c in codes if c > code]
        c0, c1 = (below[-1], above[0]) if below and above else (codes[:2] if not below else codes[-2:])
        f0, f1 = measured[(band, c0)], measured[(band, c1)]
        return 1 / (f0 + (f1 - f0) * (code - c0) / (c1 - c0)), True
    if codes:
        return code_factor(codes[0]) / measured[(band, codes[0])] / code_factor(code), True
    zero = {b: 1 / f for (b, c), f in measured.items() if c == 0}
    below = [b for b in zero if b < band]
    above = [b for b in zero if b > band]
    if below and above:
        b0, b1 = max(below), min(above)
        period = zero[b0] + (zero[b1] - zero[b0]) * (band - b0) / (b1 - b0)
        return period / code_factor(code), True
    period = PERIOD_FAST + (PERIOD_SLOW - PERIOD_FAST) * band / (ringfig.BANDS - 1)
    return period / code_factor(code) / CORNER_SPEED.get(where["name"], 1.0), False


def time_base(band, code, where, scale=1.0, slack=None):
    """(step, stop, settle) of a point: a fiftieth of the period and at most STEP_MAX, a start-up
    of SETTLE periods, then room for PERIODS + 1 of them."""
    period, measured = period_estimate(band, code, where)
    if slack is None:
        slack = SLACK_MEASURED if measured else SLACK
    step = scale * min(period / STEPS, STEP_MAX_CORNER.get(where["name"], STEP_MAX))
    settle = SETTLE * period
    return step, settle + (PERIODS + 1) * period * slack, settle


def setup_text(where, band=REFERENCE_BAND, code=ringfig.MID, nodes=False, nodeset=None):
    """The include that ring.sp reads: models, blocks, rails, the start values of the band and
    code sources and, unless this is an operating-point run, the nodeset file given."""
    return "\n".join([
        f"* ring bench, corner {where['name']}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f".param vdd = {where['vdd']:.6g} vdd25 = {where['vdd25']:.6g}",
        f".param band = {band} code = {code} periods = {PERIODS}",
        f".param kick = {KICK}",
        f".param nodes = {1 if nodes else 0}",
        f'.include "{nodeset}"' if nodeset and not nodes else "",
        ""])


def points_text(runs):
    """points.sp: the count, then one vector a column, one entry a run (band, code, step, stop,
    settle)."""
    columns = {"pband": [], "pcode": [], "pstep": [], "pstop": [], "psettle": []}
    for band, code, step, stop, settle in runs:
        for name, value in zip(columns, (band, code, step, stop, settle)):
            columns[name].append(f"{value:.6g}" if isinstance(value, int) else f"{value:.5e}")
    # two entries at least: ngspice will not index a one-entry vector
    return f"let count = {len(runs)}\n" + "".join(
        f"compose {name} values {' '.join((values + ['0', '0'])[:max(2, len(values))])}\n"
        for name, values in columns.items())


def ngspice(folder, log):
    """ngspice -b ring.sp in folder, its output in log: (text, exit code, CPU seconds)."""
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    return log.read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def numbers(text):
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


POINT_LINE = re.compile(r"(?m)^point (\d+): (.*)$")


def run_session(folder, runs, where, name, nodeset=None):
    """One ngspice session over runs [(band, code, step, stop, settle)] in a worker's folder.
    Returns, a run, either a dict with f_hz, isink_a and vctrl_v or the reason it gave no figure
    ("stopped": 'timestep too small' before the stop time; "short": fewer than PERIODS + 1
    crossings after the start-up), and the session's CPU seconds."""
    (folder / "setup.sp").write_text(setup_text(where, nodeset=nodeset))
    (folder / "points.sp").write_text(points_text(runs))
    log = folder / f"{name}.log"
    text, returncode, cpu = ngspice(folder, log)
    # a measure that finds too few crossings is a short run, judged below; a session whose last
    # transient stopped ends with ngspice's batch complaint that no simulation ran, judged there too
    benign = ("Error: measure", "Error: incomplete or empty netlist")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line) and not line.startswith(benign)]
    results = [None] * len(runs)
    for index, fields in POINT_LINE.findall(text):
        results[int(index)] = {key: float(value) for key, value in re.findall(r"(\w+) = ([-+0-9.eE]+)", fields)}
    # ngspice exits with 1 when the session's last transient stopped: that point is judged below
    if bad or (returncode != 0 and None in results):
        raise BenchError(f"ngspice failed ({bad[0].strip() if bad else 'exit ' + str(returncode)}); see {log}")
    outcome = []
    for (band, code, step, stop, _), found in zip(runs, results):
        if found is None:
            raise BenchError(f"band {band}, code {code}: no result in {log}")
        if found["t_end"] < stop * (1 - 1e-4):
            outcome.append("stopped")
        elif not found["f_hz"] > 0:
            outcome.append("short")
        else:
            outcome.append(found)
    return outcome, cpu


def reference_code(code):
    """The reference code whose operating point serves as the nodeset at this code: the nearest."""
    return min(REFERENCE_CODES, key=lambda reference: (abs(reference - code), reference))


# the band and code sources' own nodes: KLU holds no diagonal entry for them, and a nodeset there
# ends the run with "out of memory"
SOURCE_NODES = re.compile(r"(?i)v\((bandv|codev)\)")
# nodes that differ from band to band and code to code, left free in nodeset.sp
DIFFERS = re.compile(r"(?i)v\((xband|xlshv|xidac|bandv|codev|b[0-5]d?\)|bh[0-5]\)|t[0-9]+d?\))")


def nodeset_lines(text, leave=SOURCE_NODES):
    """The .ic lines of a wrnodev file as .nodeset lines, without the nodes that leave matches."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines()
             if line.startswith(".ic ") and not leave.search(line)]
    if not lines:
        raise BenchError("the operating point saved no node voltage")
    return lines


def operating_point(folder, where, code):
    """The operating point at band 32 and the given code, in folder/nodes_c<code>: (its wrnodev
    text, CPU seconds)."""
    place = folder / f"nodes_c{code}"
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, place / "ring.sp")
    (place / "setup.sp").write_text(setup_text(where, REFERENCE_BAND, code, nodes=True))
    (place / "points.sp").write_text(points_text([]))
    text, returncode, cpu = ngspice(place, place / "ring.log")
    saved = place / "nodes.txt"
    if returncode != 0 or not saved.exists():
        raise BenchError(f"no operating point at band {REFERENCE_BAND}, code {code}; see {place / 'ring.log'}")
    return saved.read_text(), cpu


def write_nodesets(folder, where, codes, workers=WORKERS):
    """The nodeset of each reference code that codes need and where does not hold yet, the
    operating points run in parallel: nodeset_c<code>.sp, whole, for the points of that group, and
    nodeset.sp from code 32 with the band bank, level shifters and DAC left free, which the loop
    bench reads. Paths go in where["nodesets"]."""
    held = where.setdefault("nodesets", {})
    wanted = sorted(({reference_code(code) for code in codes} | {ringfig.MID}) - set(held))
    if not wanted:
        return
    found, errors = {}, []

    def run(code):
        try:
            found[code] = operating_point(folder, where, code)
        except BenchError as error:
            errors.append(error)

    for first in range(0, len(wanted), max(1, workers)):
        threads = [threading.Thread(target=run, args=(code,)) for code in wanted[first:first + max(1, workers)]]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    run_points.cpu_s += sum(cpu for _, cpu in found.values())
    if errors:
        raise errors[0]

    for code in wanted:
        text = found[code][0]
        path = folder / f"nodeset_c{code}.sp"
        path.write_text(f"* ring bench: nodeset from the operating point at band {REFERENCE_BAND}, code {code}\n"
                        + "\n".join(nodeset_lines(text)) + "\n")
        held[code] = str(path)
        if code == ringfig.MID:
            (folder / "nodeset.sp").write_text(
                f"* ring bench: nodeset from the operating point at band {REFERENCE_BAND}, code {code}\n"
                + "\n".join(nodeset_lines(text, DIFFERS)) + "\n")


SCALES = (1.0, 0.7, 0.5, 0.35)      # a stopped point is run again on a finer step (doc/notes/ring-ss-hot-stop.md)
SESSIONS = itertools.count()      # log names, unique over the bench


def run_points(points, folder, workers=WORKERS, where=None):
    """Runs (band, code) points of the ring deck (benches/ring/ring.sp) at the corner that signoff
    names, as `workers` parallel ngspice sessions of one thread each, each in its own folder under
    `folder` (w0, w1, ...), BATCH points a session, every session's points of one reference code
    and started from its nodeset. Returns one (f in Hz, CTRL's sink current in A,
    CTRL's voltage in V) a point, in the order given. A point that stops with 'timestep too small'
    is run again at 0.7, 0.5 and 0.35 of its step (doc/notes/ring-ss-hot-stop.md); one
    that ends before its last crossing, again with the first estimate's slack. The CPU seconds of
    every session and the smallest step count a cycle are added to run_points.cpu_s and kept in
    run_points.steps_min."""
    where = where or corner()
    where.setdefault("measured", {})
    folder = Path(folder)
    for band, code in points:
        check_point(band, code)
    write_nodesets(folder, where, [code for _, code in points], workers)
    results = [None] * len(points)
    attempt = [0] * len(points)
    slack = [None] * len(points)
    pending = list(range(len(points)))
    last_error = {}

    while pending:
        # this round's runs, cut into sessions of at most BATCH points of one reference code
        groups = {}
        for index in pending:
            band, code = points[index]
            run = (band, code) + time_base(band, code, where, SCALES[attempt[index]], slack[index])
            groups.setdefault(reference_code(code), []).append((index, run))
        todo = queue.Queue()
        size = min(BATCH, max(SESSION_MIN, math.ceil(len(pending) / max(1, workers))))
        for reference, runs in sorted(groups.items()):
            for first in range(0, len(runs), size):
                todo.put((where["nodesets"][reference], runs[first:first + size]))
        errors = []
        retry = []

        def worker(k):
            place = folder / f"w{k}"
            place.mkdir(parents=True, exist_ok=True)
            shutil.copy(DECK, place / "ring.sp")
            while not errors:
                try:
                    nodeset, batch = todo.get_nowait()
                except queue.Empty:
                    return
                with LOCK:
                    name = f"s{next(SESSIONS)}"
                try:
                    outcome, cpu = run_session(place, [run for _, run in batch], where, name, nodeset)
                except BenchError as error:
                    errors.append(error)
                    return
                with LOCK:
                    run_points.cpu_s += cpu
                    for (index, run), found in zip(batch, outcome):
                        band, code, step = run[:3]
                        if isinstance(found, dict):
                            results[index] = (found["f_hz"], found["isink_a"], found["vctrl_v"], 1 / (found["f_hz"] * step))
                            where["measured"][(band, code)] = found["f_hz"]
                        else:
                            last_error[index] = f"band {band}, code {code}: {found} ({place / name}.log)"
                            retry.append((index, found))

        threads = [threading.Thread(target=worker, args=(k,)) for k in range(max(1, min(workers, todo.qsize())))]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if errors:
            raise errors[0]
        pending = []
        for index, reason in sorted(retry):
            run_point.retries += 1
            if reason == "short" and slack[index] is None:
                slack[index] = SLACK
            else:
                attempt[index] += 1
                if attempt[index] >= len(SCALES):
                    raise BenchError(f"{last_error[index]} at every step tried")
            pending.append(index)

    run_points.steps_min = min([run_points.steps_min] + [r[3] for r in results])
    return [r[:3] for r in results]


def run_point(folder, band, code, where):
    """One point: (f, CTRL's sink, CTRL's voltage)."""
    return run_points([(band, code)], folder, 1, where)[0]


run_point.retries = 0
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
def worker_count():
    """WORKERS, or the count that $RING_WORKERS sets (1 to 16)."""
    value = os.environ.get(WORKERS_SETTING)
    if value is None:
        return WORKERS
    if not re.fullmatch(r"\s*[0-9]+\s*", value) or not 1 <= int(value) <= 16:
        raise BenchError(f"${WORKERS_SETTING} = {value!r} is not a worker count from 1 to 16")
    return int(value)


def rate_name(rate):
    return f"{rate / 1e9:.1f}".replace(".", "g")


def main():
    start = time.time()
    try:
        workers = worker_count()
        where = corner()
        folder = Path(where["dir"])
        curves, extra = {}, {}

        # every band at both ends of the DAC, the anchors first: they calibrate the others' time base
        ends = [(band, code) for band in range(ringfig.BANDS) for code in (0, ringfig.TOP)]
        measure(curves, [(band, code) for band, code in ends if band in ANCHORS], folder, workers, where, extra)
        measure(curves, ends, folder, workers, where, extra)

        # mid-code wherever the band rule can look, under every reading of its counts
        def rule(held, wanted):
            for rate in RATES:
                for ups in itertools.product((False, True), repeat=ringfig.COUNTS):
                    try:
                        ringfig.choose_band(held, rate, ups)
                    except ringfig.Missing as missing:
                        wanted.add((missing.band, missing.code))

        fill(curves, rule, folder, workers, where, extra)

        # the loop's rate: the nominal choice and the codes around its lock code
        band_loop, code_loop, _ = lock_point(LOOP_RATE, folder, workers, curves, where, extra)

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
