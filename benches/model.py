#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model.py: Tarcs block measurements, fit and loop model at a corner
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402
import ring as ringbench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT))
from model.params import Params, ParamsError  # noqa: E402

WORKERS = 2                 # ngspice runs at once, one thread each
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
# At 125 C the whole ring deck stopped at 10 ps steps at tt and at 10, 7 and once 5 ps at ff_cold
HOT_STEP_MAX = 5e-12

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
STEPS = 50

# start-up: rails ramped in either order, DIV at N = 16
START_RAMP = 3e-9           # each rail
START_ARM = 6e-9            # the ring's run ends at the first DIV edge after this
START_STOP = 24e-9          # or here: the counter starts within 10 D4 periods
START_DIVIDE = 4            # ring periods a D4 period
START_STEPS = 57            # time steps a ring period: at 40 the ring's steering tail stopped the run at tt and
                            # ss_hot, and the run again at 57 passed
BIAS = ("common", "control", "tail", "divider", "converter", "driver")   # VCM, CTRL and bias outputs
BIAS_STEP = 4e-9
BIAS_STOP = 800e-9         # the slow corner settles in about 0.5 us
BIAS_TOLERANCE = 0.02       # of each output's operating point
STEP_SCALES = (1.0, 0.7, 0.5, 0.35)     # a transient stopped by 'timestep too small' runs again finer


class BenchError(Exception):
    pass


# ---- ngspice -------------------------------------------------------------------------------------
class Cpu:
    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = 0.0
        self.decks = {}

    def add(self, seconds, deck="other"):
        with self.lock:
            self.seconds += seconds
            self.decks[deck] = self.decks.get(deck, 0.0) + seconds


CPU = Cpu()
BAD_LINE = re.compile(r"(?im)^.*(\berror\b|\bfailed\b|timestep too small|simulation\(s\) aborted|no such vector).*$")


def run_deck(name, place, files, where):
    """Runs benches/model/NAME.sp in place with setup.sp and the given files; returns its output.
    Any error line, failed measure or non-zero exit fails the bench. `files` may be a function of
    the step scale: a run stopped by 'timestep too small' then runs again on finer steps, as the
    ring bench does (doc/notes/ring-ss-hot-stop.md)."""
    if not callable(files):
        return run_once(name, place, files, where)
    for number, scale in enumerate(STEP_SCALES):
        try:
            return run_once(name, place, files(scale), where, f"{name}.{number}" if number else name)
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or number == len(STEP_SCALES) - 1:
                raise
            print(f"{name}: timestep too small, again at {STEP_SCALES[number + 1]} of the step")


def run_once(name, place, files, where, log_name=None):
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECKS / f"{name}.sp", place / f"{name}.sp")
    (place / "setup.sp").write_text(setup_text(where))
    for file, text in files.items():
        (place / file).write_text(text)
    log = place / f"{log_name or name}.log"
    notes = place / f"{log_name or name}.err"
    # stderr goes to its own file: ngspice writes it unbuffered, and a gmin-stepping note landing
    # there in the middle of a buffered echo line split gmprop's 'trim 4: gm' line in two
    with open(log, "w") as out, open(notes, "w") as err:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    CPU.add(usage.ru_utime + usage.ru_stime, place.name)
    text = log.read_text(errors="replace") + "\n" + notes.read_text(errors="replace")
    bad = [found.group(0) for found in BAD_LINE.finditer(text) if "vmax" not in found.group(0)]
    bad.sort(key=lambda line: "timestep too small" not in line.lower())
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(code)}); see {log} and {notes.name}")
    return text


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
    ringbench.SETTLE = RING_SETTLE
    ringbench.PERIODS = RING_PERIODS
    points = [(band, code) for code in RING_CODES for band in (SHAPE_BANDS if code == SHAPE_CODE else END_BANDS)]
    found = ringbench.run_points(points, folder / "ring", WORKERS, where)
    frequency = {point: f for point, (f, _, _) in zip(points, found)}
    vctrl = {point: v for point, (_, _, v) in zip(points, found)}
    return frequency, vctrl


def drift(where, folder, band, temp):
    """f at another temperature, the corner's process and rails, one band and code."""
    place = folder / f"drift_{'m' if temp < 0 else ''}{abs(temp)}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.sp"
    header.write_text(f'.include "{where["header"]}"\n.temp {temp}\n')
    # the corner's nodeset serves as a first guess at the other temperature
    local = dict(where, header=str(header), measured={})
    if temp >= TEMP_HOT:
        # a corner name of its own carries the finer step limit into the ring bench's time base
        local["name"] = f"{where['name']}_hot"
        ringbench.STEP_MAX_CORNER[local["name"]] = HOT_STEP_MAX
        ringbench.CORNER_SPEED[local["name"]] = ringbench.CORNER_SPEED.get(where["name"], 1.0)
    (f, _, _), = ringbench.run_points([(band, DRIFT_CODE)], place, 1, local)
    return f


def drift_ends(temp):
    """The drift's ends to run: the one at the corner's own temperature is its measured point."""
    return [(side, end) for side, end in (("cold", TEMP_COLD), ("hot", TEMP_HOT)) if end != temp]


def isf(where, folder, band, code, f_estimate):
    period = 1 / f_estimate
    train = SETTLE_PERIODS * period
    space = (KICK_SPACING + 1 / KICKS) * period
    stop = train + KICKS * space + (RECOVER + 2.5) * period

    def files(scale):
        return {"isf.par": params_text(band=band, code=code, kick=KICK_CHARGE, kickw=period / 30, ttrain=train,
                                       tspace=space, tstep=scale * period / STEPS, tstop=stop)}

    place = folder / "isf"
    run_deck("isf", place, files, where)
    t, vp, vn = modelfit.table(place / "isf.txt", ["time", "vp", "vn"])
    t0, vp0, vn0 = modelfit.table(place / "free.txt", ["time", "vp", "vn"])
    kicks = train + np.arange(KICKS) * space
    phases, steps, measured = modelfit.isf_steps(t, vp - vn, t0, vp0 - vn0, kicks, period, RECOVER)
    settled = t0 > train
    return {"phases": phases, "steps": steps, "period": measured,
            "tapcm": float((vp0[settled].max() + vp0[settled].min()) / 2),
            "tapamp": float((vp0[settled].max() - vp0[settled].min()) / 2)}


def start(where, folder, band, code, f_estimate):
    """(start-up time in s: the bias settling after the later rail, worst of both rail orders, plus
    the ring's and dividers' start to the first clocked DIV edge; ring-to-DIV delay in s)."""
    period = 1 / f_estimate
    columns = ["time", "rail12", "rail25", "ring", "buffer", "first", "second", "clock", "divided"] + list(BIAS)

    def run(name, oscillate, order, arm, step, stop):
        def files(scale):
            return {"start.par": params_text(band=band, code=code, oscillate=oscillate, order=order,
                                             ramp=START_RAMP, arm=arm, tstep=scale * step, tstop=stop)}
        run_deck("start", folder / name, files, where)
        return dict(zip(columns, modelfit.table(folder / name / "start.txt", columns)))

    # the ring and dividers from the settled bias
    w = run("start_ring", 1, 0, START_ARM, period / START_STEPS, START_STOP)
    half = where["vdd"] / 2
    ring_start, edges = modelfit.start_time(0.0, modelfit.crossings(w["time"], w["clock"] - half),
                                            modelfit.crossings(w["time"], w["divided"] - half), START_DIVIDE * period)
    stages = [modelfit.crossings_both(w["time"], w["clock"], half), modelfit.crossings_both(w["time"], w["second"]),
              modelfit.crossings_both(w["time"], w["first"]), modelfit.crossings_both(w["time"], w["buffer"]),
              modelfit.crossings_both(w["time"], w["ring"])]
    rising = modelfit.crossings(w["time"], w["ring"])
    delay = float(np.median([modelfit.chain_delay(edge, stages, rising) for edge in edges]))
    targets = [float(w[name][0]) for name in BIAS]
    print(f"start_ring_ns = {ring_start * 1e9:.2f}")

    # the bias after the rails, in either order
    settle = []
    for order in (0, 1):
        w = run(f"start_rails{order}", 0, order, 1.0, BIAS_STEP, BIAS_STOP)
        up = 2 * START_RAMP
        settle.append(modelfit.settle_time(w["time"], [w[name] for name in BIAS], targets, BIAS_TOLERANCE) - up)
        print(f"start_bias{order}_ns = {settle[-1] * 1e9:.1f}")
    return modelfit.worst(settle) + ring_start, delay


def front(where, folder, tap, fring, vctrl):
    phases = [360.0 * k / FRONT_PHASES for k in range(FRONT_PHASES)]
    base = dict(tapcm=tap["tapcm"], tapamp=tap["tapamp"], fring=fring, vctrl=vctrl,
                tshort=FRONT_SHORT, tlong=FRONT_LONG)

    def run(place, pden, sources):
        def files(scale):
            return {"front.par": params_text(pden=pden, stepscale=scale, **base),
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
    v15, i15 = modelfit.table(place / "trim15.txt", ["vdiff", "isink"])
    v7, i7 = modelfit.table(place / "curve.txt", ["vdiff", "isink"])
    code, idac = modelfit.table(place / "dac.txt", ["dcode", "idac"])
    pole = re.search(rf"(?m)^pole: f3db = ({modelfit.NUMBER})\s*$", text)
    if not pole:
        raise BenchError("ctrl: no pole reported")
    offset = modelfit.gm_offset(v0, i0, v15, i15)
    curve_v, curve_i = modelfit.gm_curve(v7, i7, offset)
    cell, inl = modelfit.dac_fit(code, idac)
    return {"gm_a_per_v": [gm[k] for k in range(modelfit.TRIMS)], "gm_offset_v": offset,
            "gm_vdiff_v": curve_v, "gm_iout_a": curve_i, "icell_a": cell, "inl_cells": inl,
            "rc_pole_hz": float(pole.group(1))}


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
def measure(where, folder, values, errors):
    frequency, vctrl = ring_points(where, folder)
    table = modelfit.ring_table(frequency, list(RING_CODES), SHAPE_CODE)
    values["ring_codes"] = list(RING_CODES)
    values["ring_f_hz"] = table
    print(f"ring_fit_err_pct = {100 * modelfit.fit_error(frequency, list(RING_CODES), table):.3f}")

    # the loop's band at mid-code, and the measured band nearest it for the drift
    middle = RING_CODES.index(DRIFT_CODE)
    band = int(np.argmin([abs(row[middle] - LOOP_RATE) for row in table]))
    near = min(SHAPE_BANDS, key=lambda b: abs(b - band))
    print(f"band_loop = {band}")

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "isf": pool.submit(isf, where, folder, band, DRIFT_CODE, table[band][middle]),
            "ctrl": pool.submit(ctrl, where, folder),
            "cmp": pool.submit(comparator, where, folder),
            **{side: pool.submit(drift, where, folder, near, temp) for side, temp in drift_ends(where["temp"])},
            "start": pool.submit(start, where, folder, band, DRIFT_CODE, table[band][middle]),
        }

        def front_job():
            tap = jobs["isf"].result()
            return front(where, folder, tap, 1 / tap["period"], vctrl[(near, DRIFT_CODE)])

        def noise_job():
            return noise(where, folder, jobs["isf"].result(), vctrl[(near, DRIFT_CODE)])

        jobs["front"] = pool.submit(front_job)
        jobs["noise"] = pool.submit(noise_job)
        results = {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (BenchError, modelfit.FitError, ringbench.BenchError, OSError) as error:
                errors.append(f"{name}: {error}")

    here = frequency[(near, DRIFT_CODE)]
    for side in ("cold", "hot"):
        if side not in dict(drift_ends(where["temp"])):
            values[f"drift_{side}_ratio"] = 1.0
        elif side in results:
            values[f"drift_{side}_ratio"] = results[side] / here
    if "ctrl" in results:
        values.update(results["ctrl"])
    if "cmp" in results:
        values["cmp_offset_v"] = results["cmp"]
    if "start" in results:
        values["startup_us"] = results["start"][0] * 1e6
        values["div_delay_s"] = results["start"][1]
    if "isf" in results:
        tap = results["isf"]
        per_c = modelfit.kick_at_crossing(tap["phases"], tap["steps"], KICK_CHARGE)
        values["kick_rad_per_c"] = per_c
        print(f"tap_swing_v = {2 * tap['tapamp']:.4f}")
        print(f"isf_rms_rad_per_fc = {1e-15 * math.sqrt(np.mean((tap['steps'] / KICK_CHARGE) ** 2)):.4g}")
    if "noise" in results and "isf" in results:
        found = results["noise"]
        values["det_noise_a2_per_hz"] = found["det"]
        values["dac_noise_a2_per_hz"] = found["dac"]
        # each stage's noise taken as the mean of its balanced and switched bias points
        level, corner = modelfit.ring_phase_noise(results["isf"]["steps"] / KICK_CHARGE, found["white"],
                                                  found["flicker"], 3)
        values["ring_l1m_dbc_hz"] = level
        values["ring_flicker_corner_hz"] = corner
        values["ring_noise_carrier_hz"] = 1 / results["isf"]["period"]
        if "front" in results:
            values["refrx_jitter_s"] = found["refrx_v"] / abs(results["front"][1]["slope"])
    if "front" in results:
        runs, first, residual = results["front"]
        phase = [runs[k]["phase"] for k in sorted(runs)]
        values["phase_rad"], values["step_v"] = modelfit.s_curve(phase, [runs[k]["dv"] for k in sorted(runs)])
        lock = modelfit.lock_phase(phase, [runs[k]["dv"] for k in sorted(runs)])
        print(f"s_curve_zero_deg = {lock:.2f}")
        kick = modelfit.kick_per_window(phase, [runs[k]["kickp"] for k in sorted(runs)],
                                        [runs[k]["kickn"] for k in sorted(runs)], lock)
        print(f"kick_lock_fc = {kick * 1e15:.3f}")
        modelfit.front_fields(values, first, residual, kick)
        print(f"node_ff = {1e15 * first['cnode']:.2f}")


def main():
    start = time.time()
    errors = []
    try:
        where = ringbench.corner()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp):
            raise BenchError("$SIGNOFF_TEMP is not set: run this bench through signoff")
    except (ringbench.BenchError, BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    where["temp"] = temp
    folder = Path(where["dir"])
    values = {"source": f"model bench, {where['name']}, schematic, {time.strftime('%Y-%m-%d')}",
              "corner": where["name"], "temp_c": temp, "f_ref_hz": F_REF}
    try:
        measure(where, folder, values, errors)
    except (BenchError, modelfit.FitError, ringbench.BenchError, OSError) as error:
        errors.append(str(error))

    missing = [name for name in Params.names() if name not in values]
    params = None
    if not errors and not missing:
        try:
            params = Params.from_dict(values)
        except ParamsError as error:
            errors.append(str(error))
    ring_cpu = ringbench.run_points.cpu_s
    shares = sorted(CPU.decks.items(), key=lambda item: -item[1])
    print("deck cpu_s: " + ", ".join(f"{deck} {seconds:.1f}" for deck, seconds in [("ring", ring_cpu)] + shares))
    print(f"sim_cpu_min = {(CPU.seconds + ring_cpu) / 60:.2f}")
    if errors or missing:
        for error in errors:
            print(f"model bench: {error}", file=sys.stderr)
        if missing:
            print(f"model bench: no measurement for {', '.join(missing)}", file=sys.stderr)
        (folder / "params_partial.txt").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
        print(f"cpu_min = {(CPU.seconds + ring_cpu) / 60:.2f}")
        return 1
    params.save(folder / "params.json")

    # the model on the fitted parameters
    child = subprocess.run([sys.executable, "-m", "model", str(folder / "params.json"), "--seed", "1"], cwd=ROOT,
                           capture_output=True, text=True)
    model_cpu = 0.0
    for line in child.stdout.splitlines():
        if line.startswith("cpu_min"):
            model_cpu = float(line.split("=")[1])
        else:
            print(line)
    print(f"cpu_min = {(CPU.seconds + ring_cpu) / 60 + model_cpu:.2f}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    if child.returncode != 0:
        print(f"model bench: the model failed: {child.stderr.strip()}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
