#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ringpoints.py: runs (band, code) points of the ring deck
# ------------------------------------------------------------------------------------------------
import argparse
import itertools
import math
import queue
import re
import shutil
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringfig  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring" / "ring.sp"

BenchError = spice.BenchError
NumericalStop = spice.NumericalStop

# ---- maximum step by corner ---------------------------------------------------------------------
# A point runs at a fiftieth of its period and never above its corner's step below. Each step is
# fixed in advance at no more than 0.8 of the smallest step at which this deck has stopped at that
# corner, and judged by the stop rate over the bench's points and benches/ring/heldout.csv
# (doc/notes/ring-step-choice.md). Choose again whenever an HBT block changes. A stopped point fails
# the bench: no point is ever run again.
#
#   corner      step        smallest step stopped at, points run at this step and their stops
STEP_MAX_CORNER = {
    "tt":       8e-12,      # 10 ps; 166 points, 0 stops
    "ss_hot":   6.4e-12,    # 8 ps; 167 points, 0 stops
    "ff_cold":  10e-12,     # none; 68 points, 0 stops
}
STEPS = 50                  # steps a ring cycle, at most

# time base of a point, in ring cycles of the estimated period
SETTLE = 1.6                # start-up: the kick and the first two crossings (the third comes at 2.3 to 2.5)
PERIODS = 3                 # whole periods measured (two alias the dividers' load pattern)
# The run lasts as if the ring were this much slower than estimated, by the estimate's source: the
# point's own band measured at this corner, neighbouring bands measured, or the table below.
SLACK = {"band": 1.04, "bands": 1.05, "table": 1.2}
KICK = "200u"               # 20 fC from N1 into P1 over 100 ps
BATCH = 16                  # points a ngspice session at most (one parse for them all)
SESSION_MIN = 4             # a round's points are not spread thinner than this over the workers

# Period estimate before any point of the corner is measured: tt, code 0, linear in the band
# capacitance. A higher code and a faster corner shorten it. Only the step and the run length
# follow an estimate, never a figure.
PERIOD_FAST = 0.29e-9
PERIOD_SLOW = 0.95e-9
CODE_SPAN = 0.13
CORNER_SPEED = {"tt": 1.0, "ss_hot": 0.85, "ff_cold": 1.15}

# Operating points for the nodesets, at band 32: one a DAC code group. A point's own code group
# sets every node, the band bank's and the level shifters' included, so its operating point takes
# about 20 Newton iterations in place of 60 (a band bank in the wrong state costs a few; a DAC in
# the wrong state sends it into gmin stepping, and free level shifters cost about 40).
REFERENCE_BAND = ringfig.BANDS // 2
REFERENCE_CODES = (0, ringfig.MID, ringfig.TOP)

# At 125 C no nodeset starts Newton's method: every operating point starts from ngspice's own
# junction guesses, and the npn13G2 intrinsic collector node (not a netlist node, so no nodeset
# reaches it) stalls the iteration until gmin stepping takes over (doc/notes/ring-op-gmin.md). A
# nodeset then only costs time, about 80 ms an iteration. The code-32 operating point is run again
# from its own nodeset, and where that run steps, the points skip both the nodeset and the plain
# Newton attempt.
STEPPING = re.compile(r"(?im)^note: starting (dynamic|spice3) gmin stepping")
TRANSIENT_OP = re.compile(r"(?i)transient op started")

LOCK = threading.Lock()


# ---- corner and points --------------------------------------------------------------------------
def corner():
    """The corner that signoff names, from its environment."""
    return spice.corner("the ring deck's points")


def step_max(where):
    name = where["name"]
    if name not in STEP_MAX_CORNER:
        raise BenchError(f"the ring deck has no fixed step for corner {name!r} "
                         f"(known: {', '.join(sorted(STEP_MAX_CORNER))})")
    return STEP_MAX_CORNER[name]


def check_point(band, code):
    if not (isinstance(band, int) and 0 <= band < ringfig.BANDS):
        raise BenchError(f"band {band!r} is not one of 0..{ringfig.BANDS - 1}")
    if not (isinstance(code, int) and 0 <= code <= ringfig.TOP):
        raise BenchError(f"DAC code {code!r} is not one of 0..{ringfig.TOP}")


def code_factor(code):
    return 1 + CODE_SPAN * code / ringfig.TOP


def period_estimate(band, code, where):
    """(period in s, source): from this corner's measured points where it can, else from the
    table. A band with two measured codes is interpolated (or extrapolated) linearly in f ("band");
    a band with one is scaled by the code span ("band"). Otherwise the periods at this code (else
    at code 0, scaled by the code span) of the nearest measured bands either side are interpolated
    linearly in the band ("bands"). The table's estimate is "table"."""
    measured = where.get("measured", {})
    codes = sorted(c for (b, c) in measured if b == band)
    if code in codes:
        return 1 / measured[(band, code)], "band"
    if len(codes) >= 2:
        below = [c for c in codes if c < code]
        above = [c for c in codes if c > code]
        c0, c1 = (below[-1], above[0]) if below and above else (codes[:2] if not below else codes[-2:])
        f0, f1 = measured[(band, c0)], measured[(band, c1)]
        return 1 / (f0 + (f1 - f0) * (code - c0) / (c1 - c0)), "band"
    if codes:
        return code_factor(codes[0]) / measured[(band, codes[0])] / code_factor(code), "band"
    for reference, factor in ((code, 1.0), (0, code_factor(code))):
        periods = {b: 1 / f for (b, c), f in measured.items() if c == reference}
        below = [b for b in periods if b < band]
        above = [b for b in periods if b > band]
        if below and above:
            b0, b1 = max(below), min(above)
            period = periods[b0] + (periods[b1] - periods[b0]) * (band - b0) / (b1 - b0)
            return period / factor, "bands"
    period = PERIOD_FAST + (PERIOD_SLOW - PERIOD_FAST) * band / (ringfig.BANDS - 1)
    return period / code_factor(code) / CORNER_SPEED.get(where["name"], 1.0), "table"


def time_base(band, code, where):
    """(step, stop, settle) of a point: a fiftieth of the period and at most the corner's step, a
    start-up of SETTLE periods, then room for PERIODS + 1 of them, with the slack of its estimate's
    source."""
    period, source = period_estimate(band, code, where)
    step = min(period / STEPS, step_max(where))
    settle = SETTLE * period
    return step, settle + (PERIODS + 1) * period * SLACK[source], settle


# ---- deck inputs --------------------------------------------------------------------------------
def setup_text(where, band=REFERENCE_BAND, code=ringfig.MID, nodes=False, nodeset=None, newton=True,
               probe=None):
    """The include that ring.sp reads: models, blocks, rails, the start values of the band and
    code sources and, unless this is an operating-point run, the nodeset file given. An
    operating-point run starts from probe where given. Without newton, the operating point goes
    straight to gmin stepping."""
    return "\n".join([
        f"* ring deck, corner {where['name']}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f".param vdd = {where['vdd']:.6g} vdd25 = {where['vdd25']:.6g}",
        f".param band = {band} code = {code} periods = {PERIODS}",
        f".param kick = {KICK}",
        f".param nodes = {1 if nodes else 0}",
        f'.include "{nodeset}"' if nodeset and not nodes else "",
        f'.include "{probe}"' if probe and nodes else "",
        "" if newton else ".options noopiter",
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


# ---- reading a session --------------------------------------------------------------------------
POINT_LINE = re.compile(r"(?m)^point (\d+): (.*)$")
FIELD = re.compile(r"(\w+) = (\S+)")

# A session runs on past a stopped transient, so its stops, ngspice's complaint that the last run
# left no simulation and the crossing measures of a stopped or short point are judged point by
# point from the 'point N:' lines. Any other error line fails the session.
SESSION_ALLOW = (r"(?i)simulation\(s\) aborted", r"(?i)^error: measure\b", r"(?i)incomplete or empty netlist",
                 r"^t[ab]$")


def stops_in(text):
    """Every 'timestep too small' in text: [(device or None, time in s or None)]."""
    found = []
    for line in text.splitlines():
        if spice.STOP_LINE.search(line):
            device = spice.STOP_WHERE.search(line)
            when = spice.STOP_TIME.search(line)
            found.append((device.group(1) if device else None, float(when.group(1)) if when else None))
    return found


def op_iterations(text):
    """{point: Newton iterations of its operating point} from the running totals that the deck
    prints after each point (all iterations less the transient's)."""
    found, last = {}, (0, 0)
    for match in re.finditer(r"(?ms)^point (\d+): .*?(?=^point \d+: |\Z)", text):
        index, block = match.group(1), match.group(0)
        total = re.search(r"(?m)^Total iterations = (\d+)\s*$", block)
        transient = re.search(r"(?m)^Transient iterations = (\d+)\s*$", block)
        if not (total and transient):
            continue
        now = (int(total.group(1)), int(transient.group(1)))
        found[int(index)] = (now[0] - last[0]) - (now[1] - last[1])
        last = now
    return found


def stepped_in(notes, log):
    """Operating points in a session's notes that needed gmin stepping. ngspice's last resort, a
    transient run standing in for the operating point, is no DC solution and fails the bench."""
    if TRANSIENT_OP.search(notes):
        raise BenchError(f"an operating point fell back to ngspice's transient start, not a DC solution; see {log}")
    return len(STEPPING.findall(notes))


def read_session(text, notes, runs, log):
    """One outcome a run [(band, code, step, stop, settle)] from a session's stdout and stderr: a
    dict with f_hz, isink_a and vctrl_v (and op_iter, its operating point's Newton iterations,
    where the deck printed them), or ("stopped", device, time) where the transient ended before
    its stop time, or ("short",) where it ran through with fewer than PERIODS + 1 crossings after
    the start-up."""
    stepped_in(notes, log)
    iterations = op_iterations(text)
    results = [None] * len(runs)
    for index, fields in POINT_LINE.findall(text):
        if int(index) >= len(runs):
            raise BenchError(f"point {index} in {log} was never asked for")
        values = {}
        for key, value in FIELD.findall(fields):
            try:
                values[key] = float(value)
            except ValueError:
                raise BenchError(f"point {index} in {log}: {key} = {value!r} is not a number") from None
        results[int(index)] = values
    stops = stops_in(text + "\n" + notes)
    outcome = []
    for index, ((band, code, step, stop, _), found) in enumerate(zip(runs, results)):
        if found is None or "t_end" not in found or "f_hz" not in found:
            raise BenchError(f"band {band}, code {code}: no result (point {index}) in {log}")
        if found["t_end"] < stop * (1 - 1e-4):
            timed = [s for s in stops if s[1] is not None]
            device, when = (min(timed, key=lambda s: abs(s[1] - found["t_end"])) if timed
                            else (stops[0] if stops else (None, None)))
            outcome.append(("stopped", device, when if when is not None else found["t_end"]))
        elif not found["f_hz"] > 0:
            outcome.append(("short",))
        else:
            missing = [key for key in ("isink_a", "vctrl_v") if key not in found]
            if missing:
                raise BenchError(f"band {band}, code {code}: no {missing[0]} (point {index}) in {log}")
            if index in iterations:
                found["op_iter"] = iterations[index]
            outcome.append(found)
    return outcome


# ---- sessions -----------------------------------------------------------------------------------
SESSIONS = itertools.count()      # session folders, unique over the bench


def newton_starts(where):
    """Whether a nodeset starts the operating point at this corner (True until the code-32 run
    says otherwise)."""
    return where.get("newton", {}).get(where["name"], True)


def run_session(folder, runs, where, nodeset=None):
    """One ngspice session over runs [(band, code, step, stop, settle)] in a folder of its own:
    (outcome a run as read_session gives it, CPU seconds). The session starts from the nodeset
    given only where a nodeset starts the operating point at this corner."""
    newton = newton_starts(where)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, folder / "ring.sp")
    (folder / "setup.sp").write_text(setup_text(where, nodeset=nodeset if newton else None, newton=newton))
    (folder / "points.sp").write_text(points_text(runs))
    text, cpu = spice.run(folder, "ring.sp", label="ring", allow=SESSION_ALLOW, stop_ok=True)
    notes = (folder / "ring.err").read_text(errors="replace") if (folder / "ring.err").exists() else ""
    outcome = read_session(text, notes, runs, folder / "ring.log")
    with LOCK:
        run_points.op_stepped += stepped_in(notes, folder / "ring.log")
    return outcome, cpu


def reference_code(code):
    """The reference code whose operating point serves as the nodeset at this code: the nearest."""
    return min(REFERENCE_CODES, key=lambda reference: (abs(reference - code), reference))


# the band and code sources' own nodes: KLU holds no diagonal entry for them, and a nodeset there
# ends the run with "out of memory"
SOURCE_NODES = re.compile(r"(?i)v\((bandv|codev)\)")
# nodes that differ from band to band and code to code, left free in nodeset.sp
DIFFERS = re.compile(r"(?i)v\((xband|xlshv|xidac|bandv|codev|b[0-5]d?\)|bh[0-5]\)|tg?[0-9]+d?\))")


def nodeset_lines(text, leave=SOURCE_NODES):
    """The .ic lines of a wrnodev file as .nodeset lines, without the nodes that leave matches."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines()
             if line.startswith(".ic ") and not leave.search(line)]
    if not lines:
        raise BenchError("the operating point saved no node voltage")
    return lines


def operating_point(folder, where, code, probe=None):
    """The operating point at band 32 and the given code, in folder/nodes_c<code> (from the
    nodeset probe where given, in folder/probe_c<code>): (its wrnodev text, the run's notes)."""
    place = folder / (f"probe_c{code}" if probe else f"nodes_c{code}")
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, place / "ring.sp")
    (place / "setup.sp").write_text(setup_text(where, REFERENCE_BAND, code, nodes=True, probe=probe))
    (place / "points.sp").write_text(points_text([]))
    saved = place / "nodes.txt"
    saved.unlink(missing_ok=True)
    _, cpu = spice.run(place, "ring.sp", label="ring")
    with LOCK:
        run_points.cpu_s += cpu
    if not saved.exists():
        raise BenchError(f"no operating point at band {REFERENCE_BAND}, code {code}; see {place / 'ring.log'}")
    notes = (place / "ring.err").read_text(errors="replace") if (place / "ring.err").exists() else ""
    stepped_in(notes, place / "ring.log")
    return saved.read_text(), notes


def write_nodesets(folder, where, codes, workers):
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
            found[code] = operating_point(folder, where, code)[0]
        except BenchError as error:
            errors.append(error)

    for first in range(0, len(wanted), workers):
        threads = [threading.Thread(target=run, args=(code,)) for code in wanted[first:first + workers]]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    if errors:
        raise errors[0]

    for code in wanted:
        path = folder / f"nodeset_c{code}.sp"
        path.write_text(f"* ring deck: nodeset from the operating point at band {REFERENCE_BAND}, code {code}\n"
                        + "\n".join(nodeset_lines(found[code])) + "\n")
        held[code] = str(path)
        if code == ringfig.MID:
            (folder / "nodeset.sp").write_text(
                f"* ring deck: nodeset from the operating point at band {REFERENCE_BAND}, code {code}\n"
                + "\n".join(nodeset_lines(found[code], DIFFERS)) + "\n")
            _, notes = operating_point(folder, where, code, probe=path)
            where.setdefault("newton", {})[where["name"]] = not STEPPING.search(notes)


def run_outcomes(points, folder, workers=None, where=None, keep_going=False):
    """Runs (band, code) points as parallel ngspice sessions of one thread each, BATCH points a
    session at most, each session's points of one reference code and started from its nodeset.
    Returns one outcome a point, in the order given (see read_session). Unless keep_going, the
    sessions not yet started are dropped once a point has stopped or run short."""
    where = where or corner()
    where.setdefault("measured", {})
    workers = spice.workers() if workers is None else int(workers)
    if workers < 1:
        raise BenchError(f"{workers} workers: at least one is needed")
    folder = Path(folder)
    for band, code in points:
        check_point(band, code)
    write_nodesets(folder, where, [code for _, code in points], workers)

    groups = {}
    for index, (band, code) in enumerate(points):
        groups.setdefault(reference_code(code), []).append((index, (band, code) + time_base(band, code, where)))
    todo = queue.Queue()
    size = min(BATCH, max(SESSION_MIN, math.ceil(len(points) / workers)))
    for reference, runs in sorted(groups.items()):
        for first in range(0, len(runs), size):
            todo.put((where["nodesets"][reference], runs[first:first + size]))

    outcomes = [None] * len(points)
    errors, failed = [], []

    def worker():
        while not errors and not (failed and not keep_going):
            try:
                nodeset, batch = todo.get_nowait()
            except queue.Empty:
                return
            with LOCK:
                place = folder / f"s{next(SESSIONS):03d}"
            try:
                found, cpu = run_session(place, [run for _, run in batch], where, nodeset)
            except BenchError as error:
                errors.append(error)
                return
            with LOCK:
                run_points.cpu_s += cpu
                for (index, run), outcome in zip(batch, found):
                    outcomes[index] = (outcome, run, place / "ring.log")
                    if isinstance(outcome, dict):
                        where["measured"][run[:2]] = outcome["f_hz"]
                    else:
                        failed.append(index)

    threads = [threading.Thread(target=worker) for _ in range(min(workers, todo.qsize()))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return outcomes


def failure(outcome, run, log):
    band, code, step = run[:3]
    if outcome[0] == "stopped":
        _, device, when = outcome
        return NumericalStop(f"band {band}, code {code}: 'timestep too small' at {when * 1e9:.3f} ns in "
                             f"{device or 'an unnamed device'} (step {step * 1e12:.2f} ps); see {log}",
                             device, when)
    return BenchError(f"band {band}, code {code}: fewer than {PERIODS + 1} crossings after the start-up "
                      f"in the run's {run[3] * 1e9:.3f} ns; see {log}")


def run_points(points, folder, workers=None, where=None):
    """Runs (band, code) points of the ring deck at the corner that signoff names (where, or its
    environment), `workers` ngspice processes at once (spice.workers() unless given). Returns one
    (f in Hz, CTRL's sink current in A, CTRL's voltage in V) a point, in the order given. A point
    that stops or runs short fails with its band, code and, for a stop, device and time. The CPU
    seconds go into run_points.cpu_s, the smallest step count a cycle into run_points.steps_min,
    each operating point's Newton iterations into run_points.op_iter and the count of operating
    points that needed gmin stepping into run_points.op_stepped."""
    outcomes = run_outcomes(points, folder, workers, where)
    for entry in outcomes:
        if entry is not None and not isinstance(entry[0], dict):
            raise failure(*entry)
    if None in outcomes:
        raise BenchError("a session gave no outcome")
    run_points.steps_min = min([run_points.steps_min]
                               + [1 / (outcome["f_hz"] * run[2]) for outcome, run, _ in outcomes])
    run_points.op_iter += [outcome["op_iter"] for outcome, _, _ in outcomes if "op_iter" in outcome]
    return [(outcome["f_hz"], outcome["isink_a"], outcome["vctrl_v"]) for outcome, _, _ in outcomes]


def run_point(folder, band, code, where):
    """One point: (f, CTRL's sink, CTRL's voltage)."""
    return run_points([(band, code)], folder, 1, where)[0]


run_points.cpu_s = 0.0
run_points.steps_min = math.inf
run_points.op_iter = []
run_points.op_stepped = 0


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


def lock_point(target, folder, workers=None, curves=None, where=None, extra=None):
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


# ---- stop rate ------------------------------------------------------------------------------------
def read_points(text, source):
    """(band, code) pairs from text: 'band,code' a line, or a ring bench tuning.csv (its first two
    columns); # starts a comment."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) < 2 or not all(re.fullmatch(r"[0-9]+", field) for field in fields[:2]):
            raise BenchError(f"{source}, line {number}: {line!r} is not 'band,code'")
        point = (int(fields[0]), int(fields[1]))
        check_point(*point)
        points.append(point)
    if not points:
        raise BenchError(f"{source} holds no point")
    return points


def stop_rate(points, folder, workers=None, where=None):
    """Every point run through to its end, stopped or not: (lines a point, points run, stops)."""
    where = where or corner()
    outcomes = run_outcomes(points, folder, workers, where, keep_going=True)
    lines, stops = [], 0
    for (band, code), (outcome, run, log) in zip(points, outcomes):
        step = run[2] * 1e12
        if isinstance(outcome, dict):
            lines.append(f"{band},{code},{step:.2f},ran,{outcome['f_hz']:.6e}")
        elif outcome[0] == "stopped":
            stops += 1
            lines.append(f"{band},{code},{step:.2f},stopped,{outcome[1]},{outcome[2]:.4e},{log}")
        else:
            lines.append(f"{band},{code},{step:.2f},short,,,{log}")
    return lines, len(points), stops


def session_runs(text, source):
    """The runs [(band, code, step, stop, settle)] of a points.sp that points_text wrote."""
    count = re.search(r"(?m)^let count = ([0-9]+)$", text)
    columns = dict(re.findall(r"(?m)^compose (\w+) values (.*)$", text))
    names = ("pband", "pcode", "pstep", "pstop", "psettle")
    if not count or set(columns) != set(names):
        raise BenchError(f"{source} is not a points file of the ring deck")
    try:
        values = [[float(v) for v in columns[name].split()][:int(count.group(1))] for name in names]
    except ValueError:
        raise BenchError(f"{source}: a value is not a number") from None
    return [(int(b), int(c), h, t, s) for b, c, h, t, s in zip(*values)]


def tally(folders):
    """Outcomes of the sessions already run in folders (a bench's run folder or a stop-rate run):
    (lines a point as stop_rate gives them, points run, stops)."""
    lines, count, stops = [], 0, 0
    for folder in folders:
        sessions = sorted(Path(folder).glob("s[0-9][0-9][0-9]"))
        if not sessions:
            raise BenchError(f"no ring deck session in {folder}")
        for place in sessions:
            runs = session_runs((place / "points.sp").read_text(), place / "points.sp")
            text = (place / "ring.log").read_text(errors="replace")
            notes = (place / "ring.err").read_text(errors="replace") if (place / "ring.err").exists() else ""
            for run, outcome in zip(runs, read_session(text, notes, runs, place / "ring.log")):
                band, code, step = run[:3]
                count += 1
                if isinstance(outcome, dict):
                    lines.append(f"{band},{code},{step * 1e12:.2f},ran,{outcome['f_hz']:.6e}")
                elif outcome[0] == "stopped":
                    stops += 1
                    lines.append(f"{band},{code},{step * 1e12:.2f},stopped,{outcome[1]},{outcome[2]:.4e},"
                                 f"{place / 'ring.log'}")
                else:
                    lines.append(f"{band},{code},{step * 1e12:.2f},short,,,{place / 'ring.log'}")
    return lines, count, stops


def main(argv=None):
    """Stop rate of the ring deck at the corner that signoff's environment names, over the points in
    the files given."""
    parser = argparse.ArgumentParser(description="stop rate of the ring deck over given points")
    parser.add_argument("points", nargs="*", help="files of band,code lines or tuning.csv")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--tally", nargs="+", metavar="RUN", help="read the sessions of runs already made")
    parser.add_argument("--step-ps", type=float, help="a trial maximum step in place of the corner's")
    args = parser.parse_args(argv)
    if args.tally:
        try:
            lines, count, stops = tally(args.tally)
        except (BenchError, OSError) as error:
            print(f"ring deck tally failed: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        (Path(args.folder) / "stops.csv").write_text("\n".join(lines) + "\n")
        print(f"points = {count}")
        print(f"stops = {stops}")
        return 0
    if not args.points:
        parser.error("give a points file or --tally")
    try:
        where = corner()
        if args.step_ps is not None:
            if not 0.5 <= args.step_ps <= 50:
                raise BenchError(f"a trial step of {args.step_ps} ps is outside 0.5 to 50 ps")
            STEP_MAX_CORNER[where["name"]] = args.step_ps * 1e-12
        points = []
        for name in args.points:
            path = Path(name)
            if not path.is_file():
                raise BenchError(f"no points file {name}")
            points += [p for p in read_points(path.read_text(), name) if p not in points]
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        lines, count, stops = stop_rate(points, folder, where=where)
    except (BenchError, OSError) as error:
        print(f"ring deck stop rate failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    (folder / "stops.csv").write_text(f"# ring deck, {where['name']}: band, code, step (ps), outcome, "
                                      "f (Hz) or device, time (s), log\n" + "\n".join(lines) + "\n")
    print(f"corner = {where['name']}")
    print(f"step_max_ps = {step_max(where) * 1e12:.2f}")
    print(f"points = {count}")
    print(f"stops = {stops}")
    print(f"cpu_min = {run_points.cpu_s / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
