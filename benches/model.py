#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model.py: Tarcs block measurements, fit and loop model at a corner
# ------------------------------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
import ringpoints  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT))
from model.params import Params, ParamsError  # noqa: E402
from model.__main__ import UNMEASURED  # noqa: E402

F_REF = 100e6
LOOP_RATE = 3.2e9

# ring points: a cubic in the band at mid-code, mapped to two bands at each end code
RING_CODES = (0, 32, 63)
SHAPE_CODE = 32
SHAPE_BANDS = (0, 7, 21, 42, 63)
END_BANDS = (0, 63)
RING_SETTLE = 3.0           # periods before the measured ones (the ring bench's 1.6 reads 0.5 to 1% high)
RING_PERIODS = 2            # periods measured a point (the ring bench's 3)
DRIFT_CODE = 32
TEMP_COLD = -40
TEMP_HOT = 125

# ---- maximum step of each transient, by deck and corner ------------------------------------------
# Fixed in advance at no more than 0.8 of the smallest step at which the deck has stopped at that
# corner (doc/notes/model-step-choice.md). A stop fails the bench: no run is ever run again. The
# ring points take the ring deck's own steps (benches/ringpoints.py).
#
#   deck                 tt        ss_hot    ff_cold      smallest step stopped at
DECK_STEP = {
    "drift_cold":  {"tt": 10e-12, "ss_hot": 6.4e-12},            # none seen; ss_hot takes the ring deck's
    "drift_hot":   {"tt": 8e-12,                "ff_cold": 4e-12},   # 10 ps at tt, 5 ps at ff_cold
    "isf":         {"tt": 4.8e-12, "ss_hot": 6e-12, "ff_cold": 6e-12},   # 6 ps at tt, at the CTRL step it then held
    "ctrlstep":    {"tt": 4.8e-12, "ss_hot": 6e-12, "ff_cold": 6e-12},   # none seen; tt as isf, whose CTRL step it carries
    "start_ring":  {"tt": 5.5e-12, "ss_hot": 5.5e-12, "ff_cold": 5.5e-12},   # 7.8 ps (40 a cycle) at tt, ss_hot
    "start_rails": {"tt": 0.64e-9, "ss_hot": 0.64e-9, "ff_cold": 3.2e-9},  # 0.8 to 3.2 ns at ss_hot, no trend; 3.2 ns at tt
    "front":       {"tt": 6e-12,  "ss_hot": 6e-12,  "ff_cold": 6e-12},   # none seen at 6.25 ps
    "gmstep":      {"tt": 25e-12, "ss_hot": 25e-12, "ff_cold": 25e-12},     # none seen (MOS and the CTRL diode)
}
# cmp.sp runs at its own fixed 20 ps (no HBT); ctrl.sp and noise.sp run no transient


def deck_step(deck, where):
    steps = DECK_STEP[deck]
    if where["name"] not in steps:
        raise BenchError(f"{deck}: no fixed step for corner {where['name']!r} (known: {', '.join(sorted(steps))})")
    return steps[where["name"]]


# detector
FRONT_PHASES = 10           # source phases over one ring period
FRONT_PDEN_PHASES = (0, 180)
FRONT_SHORT = 3.4e-9        # one window, and the kick's reference two ring periods after it
FRONT_LONG = 5.5e-9         # the first run: leak, node and the lock-watch delays

# impulse sensitivity: a free run and a kicked run on the same time base
KICKS = 20
KICK_SPACING = 2            # whole periods between kicks, plus 1/KICKS
KICK_CHARGE = 2e-15         # 25 mV across stage 1's 160 fF pair, 8% of its swing
SETTLE_PERIODS = 4
RECOVER = 1.0               # periods from a kick to the first crossing read after it

# CTRL's step on the ring alone: a warm-up from the operating point, then two runs started
# mid-swing from its end, one with a current step into CTRL and one without
CTRL_STEP_A = 16e-6         # about four DAC cells: well over the dividers' 1 ps pattern, and the
                            # ring's gain is linear over it
CTRL_WARM = 6e-9            # about 20 periods: the swing is up and the tails and slow nodes move with it
CTRL_LEAD = 2e-9            # mid-swing start to the step, six periods to pair the two runs
CTRL_WINDOW = 25e-9         # the answer rises in 4 to 6 ns, overshoots by 6 to 11% and settles 10 to 20 ns on
# the nets that start the ring mid-swing (at the warm-up's last instant) and the slow nodes that
# start at their mean over its last period, as the loop bench's snapshot takes them
SWINGING = ("xring.xs1.ef", "xring.xs1.el", "xring.xs2.ef", "xring.xs2.el", "xring.xs3.ef", "xring.xs3.el",
            "xring.ed")
SLOW = (("xring.nvd", "xring.nvc", "xring.g2p", "xring.g2n", "xring.g3p", "xring.g3n", "vcm")
        + tuple(f"xccspd.{node}" for node in ("gp", "gn", "xpp", "xpn", "xnp", "xnn"))
        + tuple(f"xband{stage}.xb{bit}.{side}" for stage in (1, 2, 3) for bit in range(5, -1, -1) for side in "ab"))

# gmprop's step response: SP - SN stepped by GM_STEP_V, read over GM_HORIZON
GM_STEP_V = 0.02            # inside the linear range at every trim
GM_JUMP = 2e-9
GM_HORIZON = 10e-9          # one reference cycle: within 0.1% of its settled change by 4 ns at tt
GM_RUN = 20e-9              # run after the step, whose last quarter gives the settled change
GM_STEP_TRIM = 7            # the model bench's: the curve's TRIM
LOOP_TRIM = 5               # the loop bench's

# start-up: rails ramped in either order, DIV at N = 16
START_RAMP = 3e-9           # each rail
START_ARM = 6e-9            # the ring's run ends at the first DIV edge after this
START_STOP = 24e-9          # or here: the counter starts within 10 D4 periods
START_DIVIDE = 4            # ring periods a D4 period
BIAS = ("common", "control", "tail", "divider", "converter", "driver")   # VCM, CTRL and bias outputs
BIAS_STOP = 800e-9         # the slow corner settles in about 0.5 us
BIAS_TOLERANCE = 0.02       # of each output's operating point

BenchError = spice.BenchError


# ---- ngspice -------------------------------------------------------------------------------------
# benign: the kit's rppd card sets no vmax, so r3_cmc compares with its own default
ALLOW = (r"(?i)vmax",)
NO_VECTOR = re.compile(r"(?im)^.*no such vector.*$")
TRANSIENT_OP = re.compile(r"(?i)transient op started")


def run_deck(name, place, files, where):
    """Runs benches/model/NAME.sp in place with setup.sp and the given files; returns its output.
    Any error line, failed measure, missing vector or non-zero exit fails the bench, and so does an
    operating point that gmin and source stepping left to ngspice's transient fallback; a
    'timestep too small' fails it with the device and time (spice.NumericalStop)."""
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECKS / f"{name}.sp", place / f"{name}.sp")
    (place / "setup.sp").write_text(setup_text(where))
    for file, text in files.items():
        (place / file).write_text(text)
    try:
        text, _ = spice.run(place, f"{name}.sp", label=place.name, allow=ALLOW)
    except spice.NumericalStop as stop:
        raise spice.NumericalStop(f"{name}: {stop}", stop.device, stop.time_s) from None
    both = text + "\n" + (place / f"{name}.err").read_text(errors="replace")
    missing = NO_VECTOR.search(both)
    if missing:
        raise BenchError(f"{name}: {missing.group(0).strip()}; see {place / (name + '.log')}")
    if TRANSIENT_OP.search(both):
        raise BenchError(f"{name}: the operating point fell back to a transient; see {place / (name + '.err')}")
    return both


def setup_text(where):
    return "\n".join([
        f"* model bench, corner {where['name']}",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        f".param vdd = {where['vdd']:.6g} vdd25 = {where['vdd25']:.6g}",
        ".csparam vdd = {vdd}",
        ".csparam vdd25 = {vdd25}",
        ""])


def params_text(**values):
    lines = [f".param {name} = {value:.6g}" for name, value in values.items()]
    lines += [f".csparam {name} = {{{name}}}" for name in values]
    return "\n".join(lines) + "\n"


# ---- measurements --------------------------------------------------------------------------------
def ring_points(where, folder):
    ringpoints.SETTLE = RING_SETTLE
    ringpoints.PERIODS = RING_PERIODS
    points = [(band, code) for code in RING_CODES for band in (SHAPE_BANDS if code == SHAPE_CODE else END_BANDS)]
    found = ringpoints.run_points(points, folder / "ring", spice.workers(), where)
    frequency = {point: f for point, (f, _, _) in zip(points, found)}
    vctrl = {point: v for point, (_, _, v) in zip(points, found)}
    return frequency, vctrl


def drift(where, folder, band, temp):
    """f at another temperature, the corner's process and rails, one band and code."""
    side = "hot" if temp >= TEMP_HOT else "cold"
    place = folder / f"drift_{'m' if temp < 0 else ''}{abs(temp)}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.sp"
    header.write_text(f'.include "{where["header"]}"\n.temp {temp}\n')
    # a corner name of its own carries this deck's fixed step into the ring deck's time base; the
    # corner's nodeset serves as a first guess at the other temperature
    local = dict(where, header=str(header), measured={}, name=f"{where['name']}_{side}")
    ringpoints.STEP_MAX_CORNER[local["name"]] = deck_step(f"drift_{side}", where)
    ringpoints.CORNER_SPEED[local["name"]] = ringpoints.CORNER_SPEED.get(where["name"], 1.0)
    (f, _, _), = ringpoints.run_points([(band, DRIFT_CODE)], place, 1, local)
    return f


def drift_ends(temp):
    """The drift's ends to run: the one at the corner's own temperature is its measured point."""
    return [(side, end) for side, end in (("cold", TEMP_COLD), ("hot", TEMP_HOT)) if end != temp]


def side_by_side(first, second):
    """Two runs at once: second on a thread of its own, first in the calling thread (which may be
    the bench's longest chain). Returns both results."""
    with ThreadPoolExecutor(1) as pool:
        other = pool.submit(*second)
        try:
            result = first[0](*first[1:])
        finally:
            wait([other])
        return result, other.result()


def isf(where, folder, band, code, f_estimate, kicks=KICKS):
    """The kick sensitivity across the cycle: (kick phases in rad, phase steps in rad, period)."""
    period = 1 / f_estimate
    train = SETTLE_PERIODS * period
    space = (KICK_SPACING + 1 / kicks) * period
    stop = train + kicks * space + (RECOVER + 2.5) * period

    def files(kicked):
        return {"isf.par": params_text(band=band, code=code, kick=KICK_CHARGE, kickw=period / 30, ttrain=train,
                                       tspace=space, tstep=deck_step("isf", where), tend=stop, kicked=kicked)}
    place, free = folder / "isf", folder / "isf_free"
    side_by_side((run_deck, "isf", place, files(1), where), (run_deck, "isf", free, files(0), where))
    t, vp, vn = modelfit.table(place / "isf.txt", ["time", "vp", "vn"])
    t0, vp0, vn0 = modelfit.table(free / "free.txt", ["time", "vp", "vn"])
    times = train + np.arange(kicks) * space
    phases, steps, measured = modelfit.isf_steps(t, vp - vn, t0, vp0 - vn0, times, period, RECOVER)
    return {"phases": phases, "steps": steps, "period": measured}


def ctrl_step(where, folder, band, code, f_estimate):
    """CTRL's answer to a current step on the ring alone, fitted as a delay and a pole, with the
    unstepped run's period, tap swing and common mode, CTRL voltage and sink over the second half
    of its read."""
    period = 1 / f_estimate
    step = deck_step("ctrlstep", where)
    stop = CTRL_LEAD + CTRL_WINDOW

    def files(warm, stepped, start):
        return {"ctrlstep.par": params_text(band=band, code=code, tstep=step, tend=CTRL_WARM if warm else stop,
                                            tctrl=CTRL_LEAD, ictrl=CTRL_STEP_A, warm=warm, stepped=stepped),
                "ctrlstep.ic": start}

    # the warm-up, then both runs from its end
    warm = folder / "ctrlstep_warm"
    run_deck("ctrlstep", warm, files(1, 0, "* the warm-up starts from its operating point\n"), where)
    columns = ["time", "p1", "n1", *SWINGING, *SLOW]
    found = dict(zip(columns, modelfit.table(warm / "warm.txt", columns)))
    t = found.pop("time")
    rising = modelfit.crossings(t, found.pop("p1") - found.pop("n1"))
    if len(rising) < 4:
        raise BenchError(f"ctrlstep: the ring made {len(rising)} rising crossings in its warm-up")
    start = modelfit.mid_swing(t, found, SWINGING, float(np.median(np.diff(rising[-4:]))))
    start = "".join(f".ic v({node}) = {value:.6f}\n" for node, value in start.items())
    stepped, free = folder / "ctrlstep", folder / "ctrlstep_free"
    side_by_side((run_deck, "ctrlstep", stepped, files(0, 1, start), where),
                 (run_deck, "ctrlstep", free, files(0, 0, start), where))

    columns = ["time", "vp", "vn", "vctrl", "isink"]
    t, vp, vn, _, _ = modelfit.table(stepped / "step.txt", columns)
    t0, vp0, vn0, vctrl, isink = modelfit.table(free / "free.txt", columns)
    after, advance = modelfit.ctrl_step_phase(t, vp - vn, t0, vp0 - vn0, CTRL_LEAD, period)
    delay, pole, df, rms = modelfit.ctrl_fit(after, advance)

    # the unstepped run over whole periods of the read's second half, where its start has settled
    edges = modelfit.crossings(t0, vp0 - vn0)
    edges = edges[edges > CTRL_LEAD + CTRL_WINDOW / 2]
    if len(edges) < 8:
        raise BenchError(f"ctrlstep: {len(edges)} rising crossings in the second half of the unstepped run")
    inside = (t0 >= edges[0]) & (t0 <= edges[-1])

    def mean(x):
        return float(np.trapezoid(x[inside], t0[inside]) / np.ptp(t0[inside]))
    return {"period": float((edges[-1] - edges[0]) / (len(edges) - 1)),
            "tapcm": float((vp0[inside].max() + vp0[inside].min()) / 2),
            "tapamp": float((vp0[inside].max() - vp0[inside].min()) / 2),
            "vctrl": mean(vctrl), "isink": mean(isink),
            "ctrl_delay_s": delay, "ctrl_pole_hz": pole, "ctrl_step_hz": df, "ctrl_fit_rms_pct": rms}


def start(where, folder, band, code, f_estimate):
    """(start-up time in s: the bias settling after the later rail, worst of both rail orders, plus
    the ring's and dividers' start to the first clocked DIV edge; ring-to-DIV delay in s; the
    readings to show)."""
    period = 1 / f_estimate
    columns = ["time", "rail12", "rail25", "ring", "buffer", "first", "second", "clock", "divided"] + list(BIAS)

    def run(name, oscillate, order, arm, step, stop):
        files = {"start.par": params_text(band=band, code=code, oscillate=oscillate, order=order,
                                          ramp=START_RAMP, arm=arm, tstep=step, tstop=stop)}
        run_deck("start", folder / name, files, where)
        return dict(zip(columns, modelfit.table(folder / name / "start.txt", columns)))

    # the ring and dividers from the settled bias
    w = run("start_ring", 1, 0, START_ARM, deck_step("start_ring", where), START_STOP)
    half = where["vdd"] / 2
    ring_start, edges = modelfit.start_time(0.0, modelfit.crossings(w["time"], w["clock"] - half),
                                            modelfit.crossings(w["time"], w["divided"] - half), START_DIVIDE * period)
    stages = [modelfit.crossings_both(w["time"], w["clock"], half), modelfit.crossings_both(w["time"], w["second"]),
              modelfit.crossings_both(w["time"], w["first"]), modelfit.crossings_both(w["time"], w["buffer"]),
              modelfit.crossings_both(w["time"], w["ring"])]
    rising = modelfit.crossings(w["time"], w["ring"])
    delay = float(np.median([modelfit.chain_delay(edge, stages, rising) for edge in edges]))
    targets = [float(w[name][0]) for name in BIAS]
    shown = {"start_ring_ns": f"{ring_start * 1e9:.2f}"}

    # the bias after the rails, in either order
    settle = []
    for order in (0, 1):
        w = run(f"start_rails{order}", 0, order, 1.0, deck_step("start_rails", where), BIAS_STOP)
        up = 2 * START_RAMP
        settle.append(modelfit.settle_time(w["time"], [w[name] for name in BIAS], targets, BIAS_TOLERANCE) - up)
        shown[f"start_bias{order}_ns"] = f"{settle[-1] * 1e9:.1f}"
    return modelfit.worst(settle) + ring_start, delay, shown


def front(where, folder, tap, fring, vctrl, pden_low=True):
    """The detector's runs: (runs by phase, the first run's fields, the PDEN-low residual, or None
    without the PDEN-low runs)."""
    phases = [360.0 * k / FRONT_PHASES for k in range(FRONT_PHASES)]
    base = dict(tapcm=tap["tapcm"], tapamp=tap["tapamp"], fring=fring, vctrl=vctrl,
                tshort=FRONT_SHORT, tlong=FRONT_LONG, tstep=deck_step("front", where))

    def run(place, pden, sources):
        files = {"front.par": params_text(pden=pden, **base),
                 "front.run": f"let count = {len(sources)}\ncompose phases values "
                              + " ".join(f"{p:.4f}" for p in list(sources) + [0, 0][:max(0, 2 - len(sources))]) + "\n"}
        return run_deck("front", place, files, where)

    text = run(folder / "front", 1, phases)
    runs = modelfit.tagged(text, "run", ["phase", "dv", "kickp", "kickn", "held"])
    if sorted(runs) != list(range(len(phases))):
        raise BenchError(f"front: {len(runs)} runs reported of {len(phases)}")
    first = re.search(r"(?m)^first: (.*)$", text)
    if not first:
        raise BenchError("front: no line for the first run")
    first = modelfit.fields(first.group(1))
    if not pden_low:
        return runs, first, None
    low = run(folder / "front_pden", 0, FRONT_PDEN_PHASES)
    held = modelfit.tagged(low, "run", ["dv", "held"])
    worst = max(held.values(), key=lambda r: r["held"])
    return runs, first, math.copysign(worst["held"], worst["dv"])


def ctrl(where, folder):
    place = folder / "ctrl"
    text = run_deck("ctrl", place, {}, where)
    gm = {int(k): float(v) for k, v in re.findall(rf"(?m)^trim (\d+): gm = ({modelfit.NUMBER})\s*$", text)}
    if sorted(gm) != list(range(modelfit.TRIMS)):
        raise BenchError(f"ctrl: Gm of {len(gm)} trims reported")
    v0, i0 = modelfit.table(place / "trim0.txt", ["vdiff", "isink"])
    v8, i8 = modelfit.table(place / "trim8.txt", ["vdiff", "isink"])
    v7, i7 = modelfit.table(place / "curve.txt", ["vdiff", "isink"])
    code, idac = modelfit.table(place / "dac.txt", ["dcode", "idac"])
    pole = re.search(rf"(?m)^pole: f3db = ({modelfit.NUMBER})\s*$", text)
    if not pole:
        raise BenchError("ctrl: no pole reported")
    offset = modelfit.gm_offset(v0, i0, v8, i8)
    curve_v, curve_i = modelfit.gm_curve(v7, i7, offset)
    cell, inl = modelfit.dac_fit(code, idac)
    return {"gm_a_per_v": [gm[k] for k in range(modelfit.TRIMS)], "gm_offset_v": offset,
            "gm_vdiff_v": curve_v, "gm_iout_a": curve_i, "icell_a": cell, "inl_cells": inl,
            "rc_pole_hz": float(pole.group(1))}


def gm_step(where, folder, trim=GM_STEP_TRIM):
    """gmprop's step response into CTRL at a TRIM: (times, output over its settled change)."""
    bits = {f"trim{i}": (trim >> i) & 1 for i in range(4)}
    files = {"gmstep.par": params_text(vstep=GM_STEP_V, tjump=GM_JUMP, tstep=deck_step("gmstep", where),
                                       tstop=GM_JUMP + GM_RUN, **bits)}
    place = folder / "gmstep"
    run_deck("gmstep", place, files, where)
    t, isink = modelfit.table(place / "gmstep.txt", ["time", "isink"])
    grid, step = modelfit.gm_step(t, isink, GM_JUMP, GM_HORIZON)
    return {"gm_step_s": grid.tolist(), "gm_step": step.tolist()}


def comparator(where, folder):
    text = run_deck("cmp", folder / "cmp", {}, where)
    cycles = modelfit.tagged(text, "cycle", ["dv", "dec"])
    if len(cycles) < 4:
        raise BenchError(f"cmp: {len(cycles)} cycles reported")
    order = sorted(cycles)
    return modelfit.cmp_offset([cycles[k]["dv"] for k in order],
                               [int(cycles[k]["dec"] > where["vdd"] / 2) for k in order])


def noise(where, folder, tap, vctrl):
    place = folder / "noise"
    text = run_deck("noise", place, {"noise.par": params_text(vctrl=vctrl, tapcm=tap["tapcm"],
                                                               tapamp=tap["tapamp"])}, where)
    found = re.search(rf"(?m)^noise: refrx_v = ({modelfit.NUMBER})\s*$", text)
    if not found:
        raise BenchError("noise: no receiver noise reported")
    spectra = {}
    for name, number in (("det", 1), ("dac", 3), ("balanced", 5), ("switched", 7)):
        spectra[name] = modelfit.table(place / f"{name}.txt", ["frequency", f"noise{number}.onoise_spectrum"])
    white = [modelfit.density_at(*spectra[n], 1e8) for n in ("balanced", "switched")]
    flicker = [(modelfit.density_at(*spectra[n], 1e3) - w) * 1e3 for n, w in zip(("balanced", "switched"), white)]
    return {"det": modelfit.density_at(*spectra["det"], 1e6), "dac": modelfit.density_at(*spectra["dac"], 1e6),
            "white": float(np.mean(white)), "flicker": max(0.0, float(np.mean(flicker))),
            "refrx_v": float(found.group(1))}


# ---- bench ----------------------------------------------------------------------------------------
def longest(function, *args):
    """function(*args) as the bench's longest chain, on its own ngspice permit (spice.Permits)."""
    with spice.permits().critical():
        return function(*args)


def step_jobs(pool, where, folder, band, code, f_estimate, trim, pden_low):
    """The block runs that the loop's step response reads, submitted to pool: futures by name. CTRL's
    step and then the detector are the longest chain."""
    jobs = {"ctrlstep": pool.submit(longest, ctrl_step, where, folder, band, code, f_estimate),
            "isf": pool.submit(isf, where, folder, band, code, f_estimate)}

    def front_job():
        tap = jobs["ctrlstep"].result()
        return longest(front, where, folder, tap, 1 / tap["period"], tap["vctrl"], pden_low)

    jobs["front"] = pool.submit(front_job)
    jobs["ctrl"] = pool.submit(ctrl, where, folder)
    jobs["gmstep"] = pool.submit(gm_step, where, folder, trim)
    jobs["cmp"] = pool.submit(comparator, where, folder)
    return jobs


def collect(jobs, errors):
    """Each job's result by name; a job that failed adds its error and leaves no result."""
    results = {}
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (BenchError, modelfit.FitError, OSError) as error:
            errors.append(f"{name}: {error}")
    return results


def step_values(results, values, shown):
    """The Params fields and the readings of the step jobs' results."""
    if "ctrl" in results:
        values.update(results["ctrl"])
        shown["gm_offset_mv"] = f"{1e3 * values['gm_offset_v']:.3f}"
        shown["gm_curve_span_v"] = f"{modelfit.curve_span(values['gm_vdiff_v']):.3f}"
    if "cmp" in results:
        values["cmp_offset_v"] = results["cmp"]
    if "gmstep" in results:
        values.update(results["gmstep"])
        step = np.asarray(values["gm_step"])
        grid = np.asarray(values["gm_step_s"])
        shown["gm_step_half_ns"] = f"{grid[np.argmax(step >= 0.5)] * 1e9:.2f}"
        shown["gm_step_settle_ns"] = f"{modelfit.step_settle(grid, step) * 1e9:.2f}"
        shown["gm_step_peak"] = f"{step.max():.3f}"
    if "ctrlstep" in results:
        tap = results["ctrlstep"]
        values["ctrl_delay_s"] = tap["ctrl_delay_s"]
        values["ctrl_pole_hz"] = tap["ctrl_pole_hz"]
        shown["ctrl_delay_ns"] = f"{tap['ctrl_delay_s'] * 1e9:.3f}"
        shown["ctrl_pole_mhz"] = f"{tap['ctrl_pole_hz'] / 1e6:.2f}"
        shown["ctrl_fit_rms_pct"] = f"{tap['ctrl_fit_rms_pct']:.2f}"
        shown["ctrl_step_mhz_per_ua"] = f"{tap['ctrl_step_hz'] / CTRL_STEP_A * 1e-12:.4f}"
        shown["ctrl_free_f_ghz"] = f"{1e-9 / tap['period']:.6f}"
        shown["ctrl_free_vctrl_v"] = f"{tap['vctrl']:.5f}"
        shown["ctrl_free_isink_ua"] = f"{tap['isink'] * 1e6:.3f}"
        shown["tap_swing_v"] = f"{2 * tap['tapamp']:.4f}"
    if "isf" in results:
        kicks = results["isf"]
        values["kick_rad_per_c"] = modelfit.kick_at_crossing(kicks["phases"], kicks["steps"], KICK_CHARGE)
        shown["isf_rms_rad_per_fc"] = f"{1e-15 * math.sqrt(np.mean((kicks['steps'] / KICK_CHARGE) ** 2)):.4g}"
    if "front" in results:
        runs, first, residual = results["front"]
        order = sorted(runs)
        phase = [runs[k]["phase"] for k in order]
        step = [runs[k]["dv"] for k in order]
        values["phase_rad"], values["step_v"] = modelfit.s_curve(phase, step)
        lock = modelfit.lock_phase(phase, step)
        shown["s_curve_zero_deg"] = f"{lock:.2f}"
        kick = modelfit.kick_per_window(phase, [runs[k]["kickp"] for k in order], [runs[k]["kickn"] for k in order],
                                        lock)
        shown["kick_lock_fc"] = f"{kick * 1e15:.3f}"
        modelfit.front_fields(values, first, residual, kick)
        if residual is None:
            del values["pden_residual_v"]
        shown["node_ff"] = f"{1e15 * first['cnode']:.2f}"


def step_fields(where, folder, band, code, f_estimate, trim=LOOP_TRIM):
    """The blocks that the loop's step response reads, measured here at the corner and at the
    loop's band, code and TRIM: (Params fields, readings to show, errors). The detector's PDEN-low
    runs are left out, so pden_residual_v is not among the fields."""
    values, shown, errors = {}, {}, []
    folder = Path(folder)
    with ThreadPoolExecutor(spice.workers()) as pool:
        results = collect(step_jobs(pool, where, folder, band, code, f_estimate, trim, pden_low=False), errors)
    try:
        step_values(results, values, shown)
    except modelfit.FitError as error:
        errors.append(str(error))
    return values, shown, errors


def measure(where, folder, values, errors, shown):
    frequency, _ = ring_points(where, folder)
    table = modelfit.ring_table(frequency, list(RING_CODES), SHAPE_CODE)
    values["ring_codes"] = list(RING_CODES)
    values["ring_f_hz"] = table
    shown["ring_fit_err_pct"] = f"{100 * modelfit.fit_error(frequency, list(RING_CODES), table):.3f}"

    # the loop's band at mid-code, and the measured band nearest it for the drift
    middle = RING_CODES.index(DRIFT_CODE)
    band = int(np.argmin([abs(row[middle] - LOOP_RATE) for row in table]))
    near = min(SHAPE_BANDS, key=lambda b: abs(b - band))
    shown["band_loop"] = f"{band}"

    with ThreadPoolExecutor(spice.workers()) as pool:
        jobs = step_jobs(pool, where, folder, band, DRIFT_CODE, table[band][middle], GM_STEP_TRIM, pden_low=True)

        def noise_job():
            tap = jobs["ctrlstep"].result()
            return noise(where, folder, tap, tap["vctrl"])

        jobs["noise"] = pool.submit(noise_job)
        jobs["start"] = pool.submit(start, where, folder, band, DRIFT_CODE, table[band][middle])
        for side, temp in drift_ends(where["temp"]):
            jobs[side] = pool.submit(drift, where, folder, near, temp)
        results = collect(jobs, errors)

    here = frequency[(near, DRIFT_CODE)]
    for side in ("cold", "hot"):
        if side not in dict(drift_ends(where["temp"])):
            values[f"drift_{side}_ratio"] = 1.0
        elif side in results:
            values[f"drift_{side}_ratio"] = results[side] / here
    if "start" in results:
        values["startup_us"] = results["start"][0] * 1e6
        values["div_delay_s"] = results["start"][1]
        shown.update(results["start"][2])
    step_values(results, values, shown)
    if "noise" in results and "isf" in results and "ctrlstep" in results:
        found = results["noise"]
        values["det_noise_a2_per_hz"] = found["det"]
        values["dac_noise_a2_per_hz"] = found["dac"]
        # each stage's noise taken as the mean of its balanced and switched bias points
        level, corner = modelfit.ring_phase_noise(results["isf"]["steps"] / KICK_CHARGE, found["white"],
                                                  found["flicker"], 3)
        values["ring_l1m_dbc_hz"] = level
        values["ring_flicker_corner_hz"] = corner
        values["ring_noise_carrier_hz"] = 1 / results["ctrlstep"]["period"]
        if "front" in results:
            values["refrx_jitter_s"] = found["refrx_v"] / abs(results["front"][1]["slope"])


def cpu_shares():
    shares = sorted(spice.CPU.by_label.items(), key=lambda item: -item[1])
    return "deck cpu_s: " + ", ".join(f"{deck} {seconds:.1f}" for deck, seconds in shares)


def main():
    start = time.time()
    errors = []
    try:
        where = spice.corner("the model bench")
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    folder = Path(where["dir"])
    values = {"source": f"model bench, {where['name']}, schematic, {time.strftime('%Y-%m-%d')}",
              "corner": where["name"], "temp_c": where["temp"], "f_ref_hz": F_REF}
    shown = {}
    try:
        measure(where, folder, values, errors, shown)
    except (BenchError, modelfit.FitError, OSError) as error:
        errors.append(str(error))
    for name, reading in shown.items():
        print(f"{name} = {reading}")

    missing = [name for name in Params.names() if name not in values]
    params = None
    if not errors and not missing:
        try:
            params = Params.from_dict(values)
        except ParamsError as error:
            errors.append(str(error))
    print(cpu_shares())
    print(f"sim_cpu_min = {spice.CPU.seconds / 60:.2f}")
    if errors or missing:
        for error in errors:
            print(f"model bench: {error}", file=sys.stderr)
        if missing:
            print(f"model bench: no measurement for {', '.join(missing)}", file=sys.stderr)
        (folder / "params_partial.txt").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
        print(f"cpu_min = {spice.CPU.seconds / 60:.2f}")
        return 1
    params.save(folder / "params.json")
    for name, value in modelfit.tracking(params.kpd_v_per_rad(), params.gm_a_per_v[7], params.icell_a).items():
        print(f"{name} = {value:.5g}")

    # the model on the fitted parameters
    child = subprocess.run([sys.executable, "-m", "model", str(folder / "params.json"), "--seed", "1"], cwd=ROOT,
                           capture_output=True, text=True)
    model_cpu = 0.0
    for line in child.stdout.splitlines():
        if line.startswith("cpu_min"):
            model_cpu = float(line.split("=")[1])
        else:
            print(line)
    print(f"model_cpu_min = {model_cpu:.2f}")
    print(f"cpu_min = {spice.CPU.seconds / 60 + model_cpu:.2f}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    if child.returncode == UNMEASURED:
        # the blocks, the fit and the model ran; a figure the model could not take prints as nan,
        # and signoff fails that row alone, so the measured ones are still judged
        print(f"model bench: {child.stderr.strip()}", file=sys.stderr)
        return 0
    if child.returncode != 0:
        print(f"model bench: the model failed: {child.stderr.strip()}", file=sys.stderr)
        return 1
    return 0


# ---- stop rate --------------------------------------------------------------------------------------
def stop_rate(argv):
    """Stop rate of the CTRL-step or impulse-sensitivity deck at the corner that signoff's
    environment names, over the points in a file: every run of every point to its end or its stop."""
    parser = argparse.ArgumentParser(prog="model.py --stop-rate", description="stop rate of a ring deck of the model bench")
    parser.add_argument("deck", choices=("ctrlstep", "isf"))
    parser.add_argument("points", help="a file of band,code lines (benches/model/heldout.csv)")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--step-ps", type=float, help="a trial maximum step in place of the corner's")
    args = parser.parse_args(argv)
    try:
        where = spice.corner("the stop rate")
        if args.step_ps is not None:
            if not 0.5 <= args.step_ps <= 50:
                raise BenchError(f"a trial step of {args.step_ps} ps is outside 0.5 to 50 ps")
            DECK_STEP[args.deck] = dict(DECK_STEP[args.deck], **{where["name"]: args.step_ps * 1e-12})
        step = deck_step(args.deck, where)
        path = Path(args.points)
        if not path.is_file():
            raise BenchError(f"no points file {args.points}")
        points = ringpoints.read_points(path.read_text(), args.points)
    except (BenchError, OSError) as error:
        print(f"stop rate failed: {error}", file=sys.stderr)
        return 1
    function = ctrl_step if args.deck == "ctrlstep" else isf
    lines, runs, stops = [], 0, 0
    for band, code in points:
        place = Path(args.folder) / f"b{band}c{code}"
        f_estimate = 1 / ringpoints.period_estimate(band, code, where)[0]
        try:
            function(where, place, band, code, f_estimate)
        except (BenchError, modelfit.FitError, OSError) as error:
            print(f"{band},{code}: {error}", file=sys.stderr)
        # every transient that ran, stopped or not, from its own log
        for log in sorted(place.glob(f"*/{args.deck}.log")):
            runs += 1
            text = log.read_text(errors="replace") + log.with_suffix(".err").read_text(errors="replace")
            stop = spice.stop_of(text)
            stops += stop is not None
            outcome = f"stopped,{stop[0]},{stop[1]}" if stop else "ran"
            lines.append(f"{band},{code},{log.parent.name},{step * 1e12:.2f},{outcome}")
            print(lines[-1], flush=True)
    (Path(args.folder) / "stops.csv").write_text(f"# {args.deck}, {where['name']}: band, code, run, step (ps), "
                                                 "outcome\n" + "\n".join(lines) + "\n")
    print(f"corner = {where['name']}")
    print(f"points = {len(points)}")
    print(f"transients = {runs}")
    print(f"stops = {stops}")
    print(f"cpu_min = {spice.CPU.seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--stop-rate"]:
        sys.exit(stop_rate(sys.argv[2:]))
    sys.exit(main())
