#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# agree.py: the loop model against the transistor loop on a reference step
# ------------------------------------------------------------------------------------------------
"""The loop model against the whole transistor loop at N = 32, on a reference phase step.

The loop bench's preset gives band, start code and the DAC's RC voltage on the whole transistor deck.
The transistor run, the loop bench's step run (benches/agree/agree.sp, the loop deck with a stepped
reference, shared with the loop bench), starts in lock at that code, with the ring at the window's
centre at the first sampling edge, and every reference edge from STEP_EDGE on comes STEP_DEG of ring
phase late. Beside it, the model bench's block runs at the corner (shared with the model bench) give
the model what the step response reads: the detector's S-curve, leak and kick, gmprop's Gm, curve,
offset and step response, the comparator's offset, the ring's kick sensitivity and CTRL's pole. The
ring's curve is the preset run's own two codes around 3.2 GHz.

The model starts from the transistor run's own state at the sampling edge before the step: the
ring's phase, the held voltage, the accumulator and modulator as the transistor run's decisions
clocked them, the DAC's RC node and the ring's frequency. Both then take the same step.

The response is the ring's phase at each reference edge (degrees of ring phase), taken relative to
its value at the last edge before the step; step_err_pct is rms(model - transistors) over
rms(transistors) across the 15 edges after the step edge.
"""
import argparse
import importlib.util
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model.params import CODES, Params, ParamsError  # noqa: E402
from model.plant import SUBSTEPS, TRIM_CURVE, Controls, Plant  # noqa: E402

import loop as loopbench  # noqa: E402
import loopfig  # noqa: E402
import modelfit  # noqa: E402
import spice  # noqa: E402

# benches/model.py under another name: 'model' is the model's package
_spec = importlib.util.spec_from_file_location("modelbench", ROOT / "benches" / "model.py")
modelbench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(modelbench)

BenchError = spice.BenchError

# ---- the step: the loop bench's step run, which both benches share ------------------------------
STEP_DEG = loopbench.STEP_DEG
STEP_EDGE = loopbench.STEP_EDGE
CYCLES_AFTER = loopbench.CYCLES_AFTER
SAMPLED = loopbench.SAMPLED
STEP_INDEX = loopbench.STEP_INDEX
KI = loopbench.KI_LOCK
TRIM = loopbench.TRIM
FRAC_BITS = 14
FIRST_EDGE_SLACK = 0.5e-9   # the first reference edge against one cycle before the first sampling edge
RING_READ = 4e-9            # the ring's frequency before the start edge is read over this, whole periods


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


def replay(start, decisions):
    """The integral path from its preset through the given decisions, one a REF edge: (the
    accumulator and modulator state after the last edge, the code each edge loaded)."""
    acc, sd, codes = int(start), 0, []
    for dec in decisions:
        code, sd = modulate(acc, sd)
        codes.append(code)
        acc = acc + KI if dec else acc - KI
    return acc, sd, codes


@dataclass
class State:
    """The loop at a sampling edge, before its window: what the model starts from."""
    phase_deg:   float          # ring's crossing after the window centre
    held_v:      float          # SP - SN as the window opens
    acc:         int            # accumulator after this edge's clock
    sd:          int            # modulator state after it
    code:        int            # cells loaded at this edge
    dac_a:       float          # DAC output on the model's current axis (its RC node)
    f_hz:        float          # the ring's frequency before the edge
    f_offset_hz: float = 0.0    # the ring against the model's curve at this state
    history:     object = None  # gmprop's input a substep apart, newest first; None: settled at held_v
    at_s:        float = 0.0    # the run's time of the state
    read_s:      float = 0.0    # the start of the interval that f_hz is read over


def prop_current(plant, held_v, trim=TRIM):
    """gmprop's current change for SP - SN, as the plant takes it."""
    scale = plant.gm[trim] / plant.gm[TRIM_CURVE]
    return float(np.interp((held_v + plant.params.gm_offset_v) * scale, plant.curve_v, plant.curve_i))


def model_f(params, state, band):
    """The model's ring frequency at a state: gmprop at what its step response has made of its
    input's history, or settled at the held voltage."""
    plant = Plant(params, 32, seed=1, noise=False)
    seen = state.held_v if state.history is None else float(np.dot(plant.gm_kernel, state.history))
    return plant.f_at_current(band, state.dac_a + prop_current(plant, seen))


def input_history(params, time_s, sdiff, at):
    """gmprop's input (SP - SN) at `at` and at each substep before it, newest first, as long as
    the model's step response reaches; before the run's start, its first value."""
    taps = len(Plant(params, 32, seed=1, noise=False).gm_kernel)
    return np.interp(at - np.arange(taps) * params.t_ref_s / SUBSTEPS, time_s, sdiff)


def model_phases(params, state, step_s, band=0, edges=SAMPLED - (STEP_INDEX - 1), step_index=1, n=32):
    """The model's ring phase (degrees, late positive) at each sampling edge from the state's edge
    on; every edge from step_index on comes step_s late."""
    plant = Plant(params, n, seed=1, noise=False, f_offset_hz=state.f_offset_hz)
    p = params
    plant.started = True
    plant.theta = -state.phase_deg / 360.0
    plant.next_div = float(math.floor(plant.theta) + 1)
    plant.window_last = p.window_delay_s - p.t_ref_s
    plant.f_last = state.f_hz
    # the plant decays its held voltage to the next window before it adds the window's step
    plant.held = state.held_v / plant.decay
    plant.dac_node = state.dac_a
    if state.history is not None:
        plant.set_gm_history(state.history)

    acc, sd, code = state.acc, state.sd, state.code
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
    not read (drift, start-up, DIV delay, noise, the PDEN-low residual) hold neutral values, and
    source says so."""
    low, high = points
    values = dict(values)
    values.update({
        "source": f"agree bench, {corner}, schematic, {time.strftime('%Y-%m-%d')}: detector, gmprop, comparator, "
                  "kick and CTRL's pole from block runs, the ring from the loop deck's preset; drift, start-up, "
                  "DIV delay, noise and the PDEN-low residual not measured (neutral values, unread by the step)",
        "corner": corner, "temp_c": temp, "f_ref_hz": loopbench.FREF,
        "ring_codes": [low["code"], high["code"]],
        "ring_f_hz": [[low["f"], high["f"]] for _ in range(64)],
        "icell_a": cell, "inl_cells": [0.0] * CODES,
        "drift_cold_ratio": 1.0, "drift_hot_ratio": 1.0, "startup_us": 1e-3, "div_delay_s": 1e-9,
        "pden_residual_v": 0.0,
        "ring_l1m_dbc_hz": -300.0, "ring_noise_carrier_hz": loopbench.FTARGET, "ring_flicker_corner_hz": 1.0,
        "det_noise_a2_per_hz": 0.0, "dac_noise_a2_per_hz": 0.0, "refrx_jitter_s": 0.0})
    missing = [name for name in Params.names() if name not in values]
    if missing:
        raise BenchError(f"no measurement for {', '.join(missing)}")
    return Params.from_dict(values)


# ------------------------------------------------------------------------------------------------
# Block runs for the model
# ------------------------------------------------------------------------------------------------
def fit(where, folder):
    """The detector, gmprop, comparator, kick and CTRL-pole fields from the model bench's block runs
    at this corner, shared with the model bench (benches/model.py, shared_measure): (fields,
    figures, a note or None)."""
    values, shown, errors, note = modelbench.shared_measure(where, folder, bench="agree")
    if errors:
        raise BenchError("; ".join(errors))
    step = np.asarray(values["gm_step"])
    figures = {"fit_s_curve_zero_deg": float(shown["s_curve_zero_deg"]), "fit_kick_fc": float(shown["kick_lock_fc"]),
               "fit_leak_tau_ns": round(values["leak_tau_s"] * 1e9, 3),
               "fit_gm_trim_ua_per_v": round(values["gm_a_per_v"][TRIM] * 1e6, 3),
               "fit_gm_offset_mv": round(values["gm_offset_v"] * 1e3, 4),
               "fit_cmp_offset_mv": round(values["cmp_offset_v"] * 1e3, 4),
               "fit_ctrl_pole_mhz": round(values["ctrl_pole_hz"] / 1e6, 2),
               "fit_ctrl_step_mhz_per_ua": float(shown["ctrl_step_mhz_per_ua"]),
               "fit_gm_step_peak": round(float(step.max()), 3),
               "fit_gm_step_half_ns": round(values["gm_step_s"][int(np.argmax(step >= 0.5))] * 1e9, 2)}
    return values, figures, note


# ------------------------------------------------------------------------------------------------
# The transistor run
# ------------------------------------------------------------------------------------------------
class Agree(loopbench.Loop):
    def model_start(self, w, sampling, ring, index):
        """The transistor loop's State at sampling edge `index`, before its window."""
        vdd = self.vdd
        ref = loopfig.crossings(w["t"], w["ref"], vdd / 2)
        # REF rises from its mid-level operating point at the first edge, so that edge comes about
        # 0.2 ns early (2.102 ns against 2.327 at tt); the logic clocks on it all the same
        first = ref[ref < sampling[0] - loopbench.TREF / 2]
        if not len(first) or abs(sampling[0] - first[-1] - loopbench.TREF) > FIRST_EDGE_SLACK:
            raise BenchError("run step: no first reference edge one cycle before the first sampling edge")
        edges = np.r_[first[-1], sampling[:index + 1]]
        decisions = self.decisions(w, edges)
        acc, sd, codes = replay(self.start, decisions)

        # the cells each edge loaded, against the run's own thermometer count
        for edge, following, code in zip(edges, np.r_[edges[1:], edges[-1] + loopbench.TREF], codes):
            inside = (w["t"] > edge + 1e-9) & (w["t"] < following - 0.5e-9)
            cells = float(np.mean(w["code"][inside]))
            if abs(cells - code) > 0.05:
                raise BenchError(f"run step: the cells read {cells:.2f} after the edge at {edge * 1e9:.2f} ns "
                                 f"where the logic's replay loads {code}")

        opens = loopfig.crossings(w["t"], w["smp"], vdd / 2)
        opens = opens[opens > sampling[index]]
        if not len(opens):
            raise BenchError(f"run step: no window after sampling edge {index}")
        at = opens[0] - 20e-12
        held = float(np.interp(at, w["t"], w["sdiff"]))
        vrc = float(np.interp(at, w["t"], w["vrc"]))
        cells = self.k + (vrc - self.lo["vrc"]) / (self.hi["vrc"] - self.lo["vrc"])
        read = ring[(ring > at - RING_READ) & (ring < at)]
        read = read[len(read) - 1 - 4 * ((len(read) - 1) // 4):]
        if len(read) < 5:
            raise BenchError(f"run step: {len(read)} ring crossings before sampling edge {index}")
        phase = float(loopfig.wrap(loopfig.ring_phase(sampling[index:index + 1], ring)[0] - self.centre_deg))
        return State(phase_deg=phase, held_v=held, acc=acc, sd=sd, code=codes[-1], dac_a=cells * self.cell,
                     f_hz=(len(read) - 1) / (read[-1] - read[0]), at_s=float(at), read_s=float(read[0]))

    def cells_at(self, w, when):
        """The DAC's RC node in cells at the given times, from the preset's two codes."""
        vrc = np.interp(when, w["t"], w["vrc"])
        return self.k + (vrc - self.lo["vrc"]) / (self.hi["vrc"] - self.lo["vrc"])


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run(bench, where):
    figures = bench.figures
    bench.preset()
    figures["step_ps"] = round(bench.step_s * 1e12, 3)

    # the step run (the loop bench's, shared) beside the block runs: where it runs here, the bench's
    # own ngspice process for the slice and the step, the longest chain, and the fit on the pool's tokens
    fit_dir = bench.dir / "fit"

    def step_chain():
        return bench.shared_step(critical=True)

    with ThreadPoolExecutor(min(2, spice.workers())) as pool:
        stepping = pool.submit(step_chain)
        fitting = pool.submit(fit, where, fit_dir)
        errors = []
        try:
            values, fit_figures, note = fitting.result()
            figures.update(fit_figures)
            if note:
                figures["fit_shared"] = 1
                bench.notes.append(note)
        except (BenchError, modelfit.FitError, OSError, KeyError) as error:
            errors.append(f"fit: {error}")
        try:
            w, sampling, ring, step_figures = stepping.result()
            figures.update(step_figures)
        except (loopbench.BenchError, BenchError, ValueError, IndexError, OSError) as error:
            errors.append(f"run step: {error}")
    if errors:
        raise BenchError("; ".join(errors))

    # transistors
    phase = loopfig.unwrap_deg(loopfig.ring_phase(sampling, ring))
    step_t, response_t = response_deg(sampling, ring)

    # the model from the transistor run's state at the edge before the step
    params = fitted_params(values, bench.corner, where["temp"], (bench.lo, bench.hi), bench.cell)
    # where the block runs were the model bench's, nothing has made the fit's folder yet
    fit_dir.mkdir(parents=True, exist_ok=True)
    params.save(fit_dir / "params.json")
    state = bench.model_start(w, sampling, ring, STEP_INDEX - 1)
    state.history = input_history(params, w["t"], w["sdiff"], state.at_s)

    # the model's ring over the interval that the run's frequency was read over, from the same
    # inputs, sets the model's offset from the run's own ring
    read = np.linspace(state.read_s, state.at_s, 9)
    model_fs = [model_f(params, State(0.0, 0.0, 0, 0, 0, float(cells) * bench.cell, 0.0,
                                      history=input_history(params, w["t"], w["sdiff"], when)), bench.band)
                for when, cells in zip(read, bench.cells_at(w, read))]
    state.f_offset_hz = state.f_hz - float(np.mean(model_fs))
    step_m, response_m = relative(model_phases(params, state, bench.step_s, band=bench.band))

    # the held voltage that gmprop needs to carry the ring from the DAC's own frequency to its own
    plant = Plant(params, 32, seed=1, noise=False)
    kring = plant.kring_hz_per_a(bench.band, bench.k)
    carried = (state.f_hz - plant.f_at_current(bench.band, state.dac_a)) / kring
    figures["start_phase_deg"] = round(state.phase_deg, 2)
    figures["start_sdiff_mv"] = round(state.held_v * 1e3, 2)
    figures["start_f_off_mhz"] = round((state.f_hz - loopbench.FTARGET) / 1e6, 4)
    figures["start_rc_cells"] = round(state.dac_a / bench.cell, 4)
    figures["start_code"] = state.code
    figures["start_sdiff_for_offset_mv"] = round(carried / params.gm_a_per_v[TRIM] * 1e3, 2)
    # and the voltage that the detector settles to at the state's phase, window after window
    settles = plant.step_v(math.radians(state.phase_deg)) / (1 - plant.decay)
    figures["start_sdiff_for_phase_mv"] = round(settles * 1e3, 2)
    figures["model_offset_mhz"] = round(state.f_offset_hz / 1e6, 4)
    figures["step_transistors_deg"] = round(step_t, 3)
    figures["step_model_deg"] = round(step_m, 3)
    for k in (1, 5, 10, 15):
        figures[f"transistors_cycle{k}_deg"] = round(float(response_t[k - 1]), 3)
        figures[f"model_cycle{k}_deg"] = round(float(response_m[k - 1]), 3)
    figures["step_err_pct"] = round(step_err_pct(response_m, response_t), 2)
    np.savez(bench.dir / "response.npz", transistors=response_t, model=response_m, phase=phase)
    (bench.dir / "start.json").write_text(json.dumps({
        "band": bench.band, "k": bench.k, "frac": bench.frac, "start": bench.start, "cell": bench.cell,
        "centre_deg": bench.centre_deg, "lo": bench.lo, "hi": bench.hi, "step_s": bench.step_s}, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="The loop model against the transistor loop on a reference step.")
    parser.parse_args()
    start = time.time()
    bench = None
    status = 0
    try:
        where = spice.corner("the agree bench")
        bench = Agree(argparse.Namespace(behavioural="", band=None, code=None, until=None))
        run(bench, where)
    except (BenchError, loopbench.BenchError, modelfit.FitError, ParamsError, KeyError, ValueError, IndexError,
            OSError) as error:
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
