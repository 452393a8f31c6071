# ------------------------------------------------------------------------------------------------
# stepmodel.py: the loop model on the loop bench's reference step
# ------------------------------------------------------------------------------------------------
"""The model's side of the loop bench's agreement figure.

The loop bench's step run starts the whole transistor loop at the detector's measured zero, holds
two reference cycles, then every reference edge comes STEP_DEG of ring phase late; its still twin
is the same run with no step. The model starts at that run's first reference edge from the state
the bench set there (phase, the preset's held voltage, the start code and its RC node, the preset's
frequency at that code), runs the same edges with and without the step. No state is read from the
runs.

The response is the ring's phase at each sampling edge, relative to the edge before the step, of
the stepped run less the still one; step_err_pct is rms(model - transistors) over rms(transistors)
across the CYCLES_AFTER edges after the step edge.
"""
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import loopfig
import spice

# the model's package, ahead of benches/model.py
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.params import CODES, Params  # noqa: E402
from model.plant import Controls, Plant  # noqa: E402

BenchError = spice.BenchError

# ---- the step ----------------------------------------------------------------------------------
STEP_DEG = 10.0             # 8.7 ps at 3.2 GHz, inside gmprop's linear range at TRIM 5
STEP_EDGE = 3               # reference edges counted from the first; the detector samples from the second
CYCLES_AFTER = 15
SAMPLED = STEP_EDGE - 1 + CYCLES_AFTER      # sampling edges in the run, the second reference edge first
STEP_INDEX = STEP_EDGE - 2                  # the step edge among them
FRAC_BITS = 14
KI = 1                      # the lock gear
TRIM = 5


# ---- measures ----------------------------------------------------------------------------------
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


# ---- the integral path -------------------------------------------------------------------------
def modulate(acc, sd):
    """The integral path's code and the sigma-delta's next state, as rtl/ctrl_integral.sv clocks them."""
    total = sd + (acc & ((1 << FRAC_BITS) - 1))
    code = min((acc >> FRAC_BITS) + (total >> FRAC_BITS), CODES - 1)
    return code, total & ((1 << FRAC_BITS) - 1)


# ---- the model ---------------------------------------------------------------------------------
@dataclass
class State:
    """The loop at its first reference edge, as the bench started it."""
    phase_deg: float        # ring's crossing after the window's centre
    held_v:    float        # SP - SN
    acc:       int          # the accumulator's preset
    sd:        int          # the modulator's preset residue
    code:      int          # cells on from t = 0
    dac_a:     float        # the DAC's RC node on the model's current axis
    f_hz:      float        # the ring's frequency at the start code


def model_phases(params, state, step_s, band=0, edges=SAMPLED + 1, step_index=STEP_INDEX + 1, n=32,
                 pden_from=1):
    """The model's ring phase (degrees, late positive) at each reference edge from the state's edge
    on. Every edge from step_index on comes step_s late, and the detector samples from edge
    pden_from on (before it the comparator sees the held voltage alone). The ring runs at state.f_hz
    with the DAC at state.dac_a and gmprop settled at the held voltage."""
    curve = Plant(params, n, seed=1, noise=False)
    offset = state.f_hz - curve.f_at_current(band, state.dac_a + prop_current(curve, state.held_v))
    plant = Plant(params, n, seed=1, noise=False, f_offset_hz=offset)
    p = params
    plant.started = True
    plant.theta = -state.phase_deg / 360.0
    plant.next_div = float(math.floor(plant.theta) + 1)
    plant.window_last = p.window_delay_s - p.t_ref_s
    plant.f_last = state.f_hz
    plant.dac_node = state.dac_a
    # held voltage carried in the decay of the first sampled window
    plant.held = state.held_v / plant.decay

    acc, sd, code = state.acc, state.sd, state.code
    phases = []
    for k in range(edges):
        controls = Controls(band=band, cells=code, rcbyp=False, trim=TRIM, pden=k >= pden_from,
                            ref_shift_s=step_s if k >= step_index else 0.0)
        cycle = plant.step(controls)
        phases.append(math.degrees(cycle.phase_err_rad))
        code, sd = modulate(acc, sd)
        acc = acc + KI if cycle.dec else acc - KI
    return loopfig.unwrap_deg(phases)


def fitted_params(values, corner, temp, f_ref, points, cell, held_v):
    """Params from the block runs and the preset's two codes. Fields that the step does not read
    (drift, start-up, DIV delay, noise) hold neutral values, and source says so. With PDEN low
    the comparator sees the preset's held voltage."""
    low, high = points
    values = dict(values)
    values.update({
        "source": f"loop bench, {corner}, schematic, {time.strftime('%Y-%m-%d')}: detector, gmprop, comparator, "
                  "kick and CTRL's response from block runs, the ring from the loop deck's preset; drift, "
                  "start-up, DIV delay and noise not measured (neutral values, unread by the step)",
        "corner": corner, "temp_c": temp, "f_ref_hz": f_ref,
        "ring_codes": [low["code"], high["code"]],
        "ring_f_hz": [[low["f"], high["f"]] for _ in range(64)],
        "icell_a": cell, "inl_cells": [0.0] * CODES,
        "drift_cold_ratio": 1.0, "drift_hot_ratio": 1.0, "startup_us": 1e-3, "div_delay_s": 1e-9,
        "pden_residual_v": held_v,
        "ring_l1m_dbc_hz": -300.0, "ring_noise_carrier_hz": 32 * f_ref, "ring_flicker_corner_hz": 1.0,
        "det_noise_a2_per_hz": 0.0, "dac_noise_a2_per_hz": 0.0, "refrx_jitter_s": 0.0})
    missing = [name for name in Params.names() if name not in values]
    if missing:
        raise BenchError(f"no measurement for {', '.join(missing)}")
    return Params.from_dict(values)


def prop_current(plant, held_v, trim=TRIM):
    """gmprop's settled current change for SP - SN, as the plant takes it."""
    return plant.prop_current(held_v, trim)
