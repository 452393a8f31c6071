#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# agree.py: the loop model against the transistor loop on a reference step
# ------------------------------------------------------------------------------------------------
"""The loop model against the whole transistor loop at N = 32, on a reference phase step.

The loop bench's preset gives band, start code and the DAC's RC voltage on the whole transistor deck.
The transistor run (benches/agree/agree.sp, the loop deck with a stepped reference) then starts in
lock at that code, with the ring at the window's centre at the first sampling edge, and every
reference edge from the fourth on comes STEP_DEG of ring phase late. Beside it, block runs through
the model bench's decks give the model what the step response reads: the detector's S-curve, leak
and kick, gmprop's Gm, curve and offset, the comparator's offset and the ring's kick sensitivity.
The ring's curve is the preset run's own two codes around 3.2 GHz. The model then starts from the
same code, trim and first phase and takes the same step.

The response is the ring's phase at each reference edge (degrees of ring phase), taken relative to
its value at the last edge before the step; step_err_pct is rms(model - transistors) over
rms(transistors) across the 15 edges after the step edge.
"""
import argparse
import importlib.util
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model.params import CODES, Params, ParamsError  # noqa: E402
from model.plant import Controls, Plant  # noqa: E402

import loop as loopbench  # noqa: E402
import loopfig  # noqa: E402
import modelfit  # noqa: E402
import ring as ringbench  # noqa: E402

# benches/model.py under another name: 'model' is the model's package
_spec = importlib.util.spec_from_file_location("modelbench", ROOT / "benches" / "model.py")
modelbench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(modelbench)

DECK = ROOT / "benches" / "agree" / "agree.sp"

# ---- the step -----------------------------------------------------------------------------------
STEP_DEG = 10.0             # inside gmprop's linear range at TRIM 5
STEP_EDGE = 4               # reference edges counted from the first; the detector samples from the second
CYCLES_AFTER = 15           # edges compared after the step edge
SAMPLED = STEP_EDGE - 1 + CYCLES_AFTER      # sampling edges in the run, the second edge first
STEP_INDEX = STEP_EDGE - 2                  # the step edge among them
KI = loopbench.KI_LOCK
TRIM = loopbench.TRIM
FRAC_BITS = 14


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------------------------
def relative(phase_deg, step_index=STEP_INDEX, cycles=CYCLES_AFTER):
    """(step, response): the phase at the step edge and at the `cycles` edges after it, less the
    phase at the edge before the step."""
    phase = np.asarray(phase_deg, dtype=float)
    if phase.ndim != 1 or not np.isfinite(phase).all():
        raise ValueError("phase: a 1-D series of finite values is needed")
    if step_index < 1:
        raise ValueError(f"step index {step_index}: one edge before the step is needed")
    if len(phase) < step_index + 1 + cycles:
        raise ValueError(f"phase: {len(phase)} edges, {step_index + 1 + cycles} are needed")
    before = phase[step_index - 1]
    return float(phase[step_index] - before), phase[step_index + 1:step_index + 1 + cycles] - before


def response_deg(ref_edges, ring_edges, step_index=STEP_INDEX, cycles=CYCLES_AFTER):
    """The ring's phase at each reference edge from the two edge lists, as relative() gives it.
    Positive when the ring's crossing comes after the edge."""
    phase = loopfig.unwrap_deg(loopfig.ring_phase(ref_edges, ring_edges))
    return relative(phase, step_index, cycles)


def step_err_pct(model, transistors):
    """rms(model - transistors) over rms(transistors), in percent."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1 or len(model) != len(transistors) or not len(model):
        raise ValueError(f"responses of shape {model.shape} and {transistors.shape}: two equal 1-D series needed")
    if not (np.isfinite(model).all() and np.isfinite(transistors).all()):
        raise ValueError("responses: NaN or infinite values")
    scale = math.sqrt(np.mean(transistors ** 2))
    if not scale > 0:
        raise ValueError("the transistor response is zero: there is no step to compare")
    return 100.0 * math.sqrt(np.mean((model - transistors) ** 2)) / scale


# ------------------------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------------------------
def modulate(acc, sd):
    """The integral path's code and the sigma-delta's next state, as rtl/ctrl_integral.sv clocks them."""
    total = sd + (acc & ((1 << FRAC_BITS) - 1))
    code = min((acc >> FRAC_BITS) + (total >> FRAC_BITS), CODES - 1)
    return code, total & ((1 << FRAC_BITS) - 1)


def model_phases(params, acc, rc_cells, phase0_deg, step_s, band=0, edges=SAMPLED, step_index=STEP_INDEX, n=32):
    """The model's ring phase (degrees, late positive) at each sampling edge, from the second
    reference edge on.

    acc is the accumulator's start value (20 bits), rc_cells the DAC's RC node in cells, phase0_deg
    the ring's phase from the window's centre at the first sampling edge. The logic clocks once
    before it, at the first reference edge, with PDEN still low."""
    plant = Plant(params, n, seed=1, noise=False)
    p = params
    plant.started = True
    plant.theta = -phase0_deg / 360.0
    plant.next_div = float(math.floor(plant.theta) + 1)
    plant.window_last = p.window_delay_s - p.t_ref_s
    plant.f_last = n * p.f_ref_hz
    plant.held = p.pden_residual_v
    low = int(math.floor(rc_cells))
    plant.dac_node = float(plant.dac_i[low] + (rc_cells - low) * (plant.dac_i[low + 1] - plant.dac_i[low]))

    # the first edge: PDEN low, DEC from the residual
    sd = 0
    code, sd = modulate(acc, sd)
    dec = p.pden_residual_v * math.exp(-(p.strobe_delay_s - p.window_delay_s) / p.leak_tau_s) > p.cmp_offset_v
    acc = acc + KI if dec else acc - KI

    phases = []
    for k in range(edges):
        controls = Controls(band=band, cells=code, rcbyp=False, trim=TRIM, pden=True,
                            ref_shift_s=step_s if k >= step_index else 0.0)
        cycle = plant.step(controls)
        phases.append(math.degrees(cycle.phase_err_rad))
        code, sd = modulate(acc, sd)
        acc = acc + KI if cycle.dec else acc - KI
    return loopfig.unwrap_deg(phases)


def fitted_params(values, corner, temp, points, cell):
    """Params from the block runs and the preset run's two codes. Fields that the step response does
    not read (drift, start-up, DIV delay, noise) hold neutral values, and source says so."""
    low, high = points
    values = dict(values)
    values.update({
        "source": f"agree bench, {corner}, schematic, {time.strftime('%Y-%m-%d')}: detector, gmprop, comparator "
                  "and kick from block runs, the ring from the loop deck's preset; drift, start-up, DIV delay "
                  "and noise not measured (neutral values, unread by the step)",
        "corner": corner, "temp_c": temp, "f_ref_hz": loopbench.FREF,
        "ring_codes": [low["code"], high["code"]],
        "ring_f_hz": [[low["f"], high["f"]] for _ in range(64)],
        "icell_a": cell, "inl_cells": [0.0] * CODES,
        "drift_cold_ratio": 1.0, "drift_hot_ratio": 1.0, "startup_us": 1e-3, "div_delay_s": 1e-9,
        "ring_l1m_dbc_hz": -300.0, "ring_noise_carrier_hz": loopbench.FTARGET, "ring_flicker_corner_hz": 1.0,
        "det_noise_a2_per_hz": 0.0, "dac_noise_a2_per_hz": 0.0, "refrx_jitter_s": 0.0})
    missing = [name for name in Params.names() if name not in values]
    if missing:
        raise BenchError(f"no measurement for {', '.join(missing)}")
    return Params.from_dict(values)


# ------------------------------------------------------------------------------------------------
# Block runs for the model
# ------------------------------------------------------------------------------------------------
def fit(where, folder, band, code, vctrl):
    """The detector, gmprop, comparator and kick fields, from the model bench's decks."""
    values = {}
    tap = modelbench.isf(where, folder, band, code, loopbench.FTARGET)
    values["kick_rad_per_c"] = modelfit.kick_at_crossing(tap["phases"], tap["steps"], modelbench.KICK_CHARGE)
    values.update(modelbench.ctrl(where, folder))
    values["cmp_offset_v"] = modelbench.comparator(where, folder)
    runs, first, residual = modelbench.front(where, folder, tap, 1 / tap["period"], vctrl)

    # as the model bench reads them
    order = sorted(runs)
    phase = [runs[k]["phase"] for k in order]
    steps = [runs[k]["dv"] for k in order]
    values["phase_rad"], values["step_v"] = modelfit.s_curve(phase, steps)
    lock = modelfit.lock_phase(phase, steps)
    kick = modelfit.kick_per_window(phase, [runs[k]["kickp"] for k in order], [runs[k]["kickn"] for k in order], lock)
    modelfit.front_fields(values, first, residual, kick)
    figures = {"fit_s_curve_zero_deg": round(lock, 2), "fit_kick_fc": round(kick * 1e15, 3),
               "fit_leak_tau_ns": round(first["tau"] * 1e9, 3), "fit_gm_trim_ua_per_v": round(
                   values["gm_a_per_v"][TRIM] * 1e6, 3)}
    return values, figures


# ------------------------------------------------------------------------------------------------
# The transistor run
# ------------------------------------------------------------------------------------------------
class Agree(loopbench.Loop):
    def step_run(self):
        """The loop from lock through the step; (sampling edges, ring crossings, figures)."""
        # the loop bench's run folder with the stepped deck in place of its own
        path = self.folder("step")
        (path / "loop.sp").write_text(DECK.read_text())
        (path / "step.sp").write_text(f".param dref = {self.step_s:.6e}\n")
        delay, _, cpu = self.delay_for(path, self.behavioural, self.centre_deg, vrc=self.vrc)
        t_first = delay + loopbench.TREF + self.refrx_delay
        stop = t_first + (SAMPLED - 1) * loopbench.TREF + 1e-9
        self.write_params(path, delay, stop, self.band, pden=1, rcbyp=0, vrc=self.vrc)
        _, run_cpu = loopbench.run_loop(path, self.notes)
        w = loopbench.read_run(path)
        self.check_window(w, "step")
        figures = self.start_check(w, t_first)
        sampling, ring, _, _ = self.edges(w, t_first, stop)
        if len(sampling) != SAMPLED:
            raise BenchError(f"run step: {len(sampling)} sampling edges, {SAMPLED} expected")
        figures["step_run_cpu_min"] = round((cpu + run_cpu) / 60, 2)
        np.savez(path / "edges.npz", sampling=sampling, ring=ring)
        return sampling, ring, figures


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run(bench, where, temp):
    figures = bench.figures
    bench.step_s = STEP_DEG / 360.0 / loopbench.FTARGET
    bench.preset()
    figures["step_ps"] = round(bench.step_s * 1e12, 3)

    fit_dir = bench.dir / "fit"
    with ThreadPoolExecutor(2) as pool:
        fitting = pool.submit(fit, where, fit_dir, bench.band, bench.k, bench.lo["ctrl"])
        stepping = pool.submit(bench.step_run)
        errors = []
        try:
            values, fit_figures = fitting.result()
            figures.update(fit_figures)
        except (modelbench.BenchError, modelfit.FitError, ringbench.BenchError, OSError, KeyError) as error:
            errors.append(f"fit: {error}")
        try:
            sampling, ring, step_figures = stepping.result()
            figures.update(step_figures)
        except (loopbench.BenchError, BenchError, ValueError, IndexError, OSError) as error:
            errors.append(f"run step: {error}")
    if errors:
        raise BenchError("; ".join(errors))

    # transistors
    phase = loopfig.unwrap_deg(loopfig.ring_phase(sampling, ring))
    step_t, response_t = response_deg(sampling, ring)

    # the model from the same code, trim and first phase
    params = fitted_params(values, bench.corner, temp, (bench.lo, bench.hi), bench.cell)
    params.save(fit_dir / "params.json")
    phase0 = float(loopfig.wrap(phase[0] - bench.centre_deg))
    rc_cells = bench.k + bench.frac
    step_m, response_m = relative(model_phases(params, bench.start, rc_cells, phase0, bench.step_s))

    figures["start_phase_deg"] = round(phase0, 2)
    figures["step_transistors_deg"] = round(step_t, 3)
    figures["step_model_deg"] = round(step_m, 3)
    for k in (1, 5, 10, 15):
        figures[f"transistors_cycle{k}_deg"] = round(float(response_t[k - 1]), 3)
        figures[f"model_cycle{k}_deg"] = round(float(response_m[k - 1]), 3)
    figures["step_err_pct"] = round(step_err_pct(response_m, response_t), 2)
    np.savez(bench.dir / "response.npz", transistors=response_t, model=response_m, phase=phase)


def main():
    parser = argparse.ArgumentParser(description="The loop model against the transistor loop on a reference step.")
    parser.parse_args()
    start = time.time()
    bench = None
    status = 0
    try:
        where = ringbench.corner()
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp):
            raise BenchError("$SIGNOFF_TEMP is not set: run this bench through signoff")
        bench = Agree(argparse.Namespace(behavioural="", band=None, code=None, until=None))
        run(bench, where, temp)
    except (BenchError, loopbench.BenchError, ringbench.BenchError, modelbench.BenchError, modelfit.FitError,
            ParamsError, KeyError, ValueError, IndexError, OSError) as error:
        print(f"agree bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        status = 1
    if bench is not None:
        for name, value in bench.figures.items():
            print(f"{name} = {value}")
        for note in bench.notes:
            print(f"note: {note}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
