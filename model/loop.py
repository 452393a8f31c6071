# ------------------------------------------------------------------------------------------------
# loop.py: closed loop of plant and sequencer
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from .logic import CODE_LSB, FRAC_W, Observation, Sequencer
from .plant import Plant


@dataclass
class ColdStart:
    n:               int
    seed:            int
    f_scale:         float
    lock_us:         float             # reset release to LOCK; inf if never
    harmonic_off:    int               # mean ring frequency off the target, in reference frequencies
    handover_err_hz: float             # accumulator's error at the switch to the lock gear
    band:            int
    code:            float
    trim:            int
    calfail:         bool
    events:          list = field(repr=False, default_factory=list)


def acc_frequency(plant, band, acc):
    """Ring frequency that the accumulator's value gives with gmprop at zero input."""
    code = acc / CODE_LSB
    low = int(min(62, max(0, np.floor(code))))
    fraction = code - low
    current = plant.dac_i[low] + fraction * (plant.dac_i[low + 1] - plant.dac_i[low])
    return plant.f_at_current(band, current)


def cold_start(params, n, seed, f_scale=1.0, cycles=3000, after_lock=300, trace=False):
    """Reset release to LOCK and on for after_lock cycles; cycles bounds the run."""
    plant = Plant(params, n, seed=seed, f_scale=f_scale)
    logic = Sequencer(n, params.t_ref_s, params.mid_delay_s, params.late_delay_s)
    target = n * params.f_ref_hz
    controls = logic.controls()
    lock_cycle = None
    handover_err = None
    frequencies = []
    rows = []
    for k in range(cycles):
        cycle = plant.step(controls)
        if trace:
            rows.append((k, logic.state, controls.band, controls.cells, controls.trim, cycle.f_ring_hz,
                         cycle.phase_err_rad, cycle.held_v, logic.acc / CODE_LSB))
        controls = logic.step(Observation(cycle.div_edges, cycle.dec))
        if handover_err is None and logic.handover_acc is not None and logic.state != "HANDOVER":
            handover_err = acc_frequency(plant, logic.band, logic.handover_acc) - target
        if logic.lock and lock_cycle is None:
            lock_cycle = k + 1
        if lock_cycle is not None:
            frequencies.append(cycle.f_ring_hz)
            if len(frequencies) >= after_lock:
                break
    if lock_cycle is None:
        lock_us = float("inf")
        off = 0
    else:
        lock_us = lock_cycle * params.t_ref_s * 1e6
        off = int(round((np.mean(frequencies) - target) / params.f_ref_hz))
    result = ColdStart(n, seed, f_scale, lock_us, off,
                       float("nan") if handover_err is None else handover_err,
                       logic.band, logic.acc / CODE_LSB, logic.trim, logic.calfail, logic.events)
    if trace:
        return result, rows
    return result
