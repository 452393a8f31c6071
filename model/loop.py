# ------------------------------------------------------------------------------------------------
# loop.py: closed loop of plant and sequencer
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from .logic import CODE_LSB, Observation, Sequencer
from .params import CODES, RATES
from .plant import Plant


@dataclass
class ColdStart:
    n:               int
    seed:            int
    f_scale:         float
    lock_us:         float             # reset release to LOCK; inf if never
    harmonic_off:    int               # mean ring frequency off the target, in reference frequencies
    handover_err_hz: float             # accumulator's error at the switch to the lock gear, from
                                       # the value that balances the locked loop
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


def lock_frequency(plant, band, trim):
    """Accumulator frequency at which the locked loop's DEC balances, PDEN high.

    The detector's kick advances the ring each cycle, and the offsets of gmprop and the comparator
    leave a steady proportional current; the accumulator must cancel both.
    """
    p = plant.params
    target = RATES[min(plant.sel, 4)] * p.f_ref_hz
    kick_hz = p.kick_c * p.kick_rad_per_c / (2 * math.pi * p.t_ref_s)
    held_v = p.cmp_offset_v * math.exp((p.strobe_delay_s - p.window_delay_s) / p.leak_tau_s)
    mean = p.leak_tau_s / p.t_ref_s * (1 - math.exp(-p.t_ref_s / p.leak_tau_s))
    prop_a = p.gm_a_per_v[trim] * (held_v + p.gm_offset_v) * mean
    return target - kick_hz - plant.kring_hz_per_a(band, CODES // 2) * prop_a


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
            handover_err = (acc_frequency(plant, logic.band, logic.handover_acc)
                            - lock_frequency(plant, logic.band, logic.trim))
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
