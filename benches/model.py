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

# ring points: the period is fitted as a cubic in the band at each code
RING_BANDS = (0, 7, 21, 42, 63)
RING_CODES = (0, 32, 63)
RING_SETTLE = 3.0           # periods before the measured ones (the ring bench's 1.6 reads 0.5 to 1% high)
DRIFT_CODE = 32
TEMP_COLD = -40
TEMP_HOT = 125

# detector
FRONT_PHASES = 16           # source phases over one ring period
FRONT_PDEN_PHASES = (0, 90, 270)
FRONT_SHORT = 2.9e-9        # one window
FRONT_LONG = 5.5e-9         # the first run: leak, node and the lock-watch delays

# impulse sensitivity
KICKS = 20
KICK_SPACING = 4            # whole periods between kicks, plus 1/KICKS
KICK_CHARGE = 10e-15
SETTLE_PERIODS = 13
STEPS = 50


class BenchError(Exception):
    pass


# ---- ngspice -------------------------------------------------------------------------------------
class Cpu:
    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = 0.0

    def add(self, seconds):
        with self.lock:
            self.seconds += seconds


CPU = Cpu()
BAD_LINE = re.compile(r"(?im)^.*(\berror\b|\bfailed\b|timestep too small|simulation\(s\) aborted|no such vector).*$")


def run_deck(name, place, files, where):
    """Runs benches/model/NAME.sp in place with setup.sp and the given files; returns its output.
    Any error line, failed measure or non-zero exit fails the bench."""
    place.mkdir(parents=True, exist_ok=True)
    shutil.copy(DECKS / f"{name}.sp", place / f"{name}.sp")
    (place / "setup.sp").write_text(setup_text(where))
    for file, text in files.items():
        (place / file).write_text(text)
    log = place / f"{name}.log"
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    CPU.add(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in BAD_LINE.findall(text) if "vmax" not in line]
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(code)}); see {log}")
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
    points = [(band, code) for code in RING_CODES for band in RING_BANDS]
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
    local = dict(where, header=str(header), measured={})
    local.pop("nodeset", None)
    (f, _, _), = ringbench.run_points([(band, DRIFT_CODE)], place, 1, local)
    return f


def isf(where, folder, band, code, f_estimate):
    period = 1 / f_estimate
    train = SETTLE_PERIODS * period
    space = (KICK_SPACING + 1 / KICKS) * period
    values = dict(band=band, code=code, kick=KICK_CHARGE, kickw=period / 30, ttrain=train,
                  tspace=space, tstep=period / STEPS, tstop=train + KICKS * space + period)
    place = folder / "isf"
    run_deck("isf", place, {"isf.par": params_text(**values)}, where)
    t, vp, vn = modelfit.table(place / "isf.txt", ["time", "vp", "vn"])
    kicks = train + np.arange(KICKS) * space
    phases, steps, measured = modelfit.isf_steps(t, vp - vn, kicks, period)
    settled = t > train
    return {"phases": phases, "steps": steps, "period": measured,
            "tapcm": float((vp[settled].max() + vp[settled].min()) / 2),
            "tapamp": float((vp[settled].max() - vp[settled].min()) / 2)}


def front(where, folder, tap, fring, vctrl):
    phases = [360.0 * k / FRONT_PHASES for k in range(FRONT_PHASES)]
    base = dict(tapcm=tap["tapcm"], tapamp=tap["tapamp"], fring=fring, vctrl=vctrl,
                tshort=FRONT_SHORT, tlong=FRONT_LONG)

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
    table = modelfit.ring_table(frequency, list(RING_CODES))
    values["ring_codes"] = list(RING_CODES)
    values["ring_f_hz"] = table
    print(f"ring_fit_err_pct = {100 * modelfit.fit_error(frequency, list(RING_CODES), table):.3f}")

    # the loop's band at mid-code, and the measured band nearest it for the drift
    middle = RING_CODES.index(DRIFT_CODE)
    band = int(np.argmin([abs(row[middle] - LOOP_RATE) for row in table]))
    near = min(RING_BANDS, key=lambda b: abs(b - band))
    print(f"band_loop = {band}")

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "isf": pool.submit(isf, where, folder, band, DRIFT_CODE, table[band][middle]),
            "ctrl": pool.submit(ctrl, where, folder),
            "cmp": pool.submit(comparator, where, folder),
            "cold": pool.submit(drift, where, folder, near, TEMP_COLD),
            "hot": pool.submit(drift, where, folder, near, TEMP_HOT),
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
    if "cold" in results:
        values["drift_cold_ratio"] = results["cold"] / here
    if "hot" in results:
        values["drift_hot_ratio"] = results["hot"] / here
    if "ctrl" in results:
        values.update(results["ctrl"])
    if "cmp" in results:
        values["cmp_offset_v"] = results["cmp"]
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
        kick = modelfit.kick_per_window(phase, [runs[k]["kickp"] for k in sorted(runs)],
                                        [runs[k]["kickn"] for k in sorted(runs)])
        values["kick_c"] = abs(kick)
        if "kick_rad_per_c" in values:
            # the field holds the size; the sign of the ring's response goes with the sensitivity
            values["kick_rad_per_c"] = math.copysign(values["kick_rad_per_c"], values["kick_rad_per_c"] * kick)
        values["leak_tau_s"] = first["tau"]
        values["pden_residual_v"] = residual
        values["window_s"] = modelfit.windows(first["window"])
        values["window_delay_s"] = first["centre"]
        values["strobe_delay_s"] = first["strobe"]
        values["mid_delay_s"] = first["mid"]
        values["late_delay_s"] = first["late"]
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
    child = subprocess.run([sys.executable, "-m", "model", str(folder / "params.json")], cwd=ROOT,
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
