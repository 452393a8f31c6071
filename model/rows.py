# ------------------------------------------------------------------------------------------------
# rows.py: the model's figures at one corner
# ------------------------------------------------------------------------------------------------
import copy
import math

import numpy as np
from scipy import signal

from . import lockgear
from .logic import CODE_LSB, Observation
from .logic import Sequencer
from .loop import cold_start
from .params import RATES
from .plant import Controls, Plant

COLD_STARTS     = 100              # over seeds, the five rates and targets across band edges
SCALE_SPAN      = 0.04             # target swept over more than one band step
LOCK_BOUND      = 3000             # cycles a cold start may take
RESPONSE_MHZ    = (0.1, 0.2, 0.3, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0, 12.0, 18.0, 25.0)
RESPONSE_RUNS   = 4                # records a read, each on draws of its own, for its spread
RESPONSE_CYCLES = 20000            # lock-in a record and frequency
RESPONSE_LEAD   = 500              # modulated cycles ahead of it
RESPONSE_RAD    = 0.1              # reference modulation, ring radians
TRIM_SETTLE     = 2000             # cycles after a TRIM change, ahead of a read
JITTER_CYCLES   = 1 << 16
JITTER_SEGMENT  = 1 << 14
JITTER_BAND_HZ  = (10e3, 50e6)
HOLD_CYCLES     = 600
DRIFT_SPAN_C    = (-40.0, 125.0)   # the ring's cold and hot fits
DRIFT_C_PER_MS  = 12.0             # under half the lock gear's slew, below
SOURCES         = ("ring", "det", "dac", "refrx")


def worst(values, pick=max):
    """The worst of a list: the largest by default, or the smallest with pick=min."""
    values = list(values)
    if not values:
        raise ValueError("worst: no values")
    return pick(values)


# ------------------------------------------------------------------------------------------------
# cold starts
# ------------------------------------------------------------------------------------------------
def cold_starts(params, seed):
    results = []
    for k in range(COLD_STARTS):
        n = RATES[k % len(RATES)]
        scale = 1 - SCALE_SPAN / 2 + SCALE_SPAN * ((k // len(RATES)) + 0.5) / (COLD_STARTS // len(RATES))
        results.append(cold_start(params, n, seed * 1000 + k, f_scale=scale, cycles=LOCK_BOUND))
    return results


def locked(params, n, seed):
    """Plant and sequencer in LOCK after a cold start, or None."""
    plant = Plant(params, n, seed=seed)
    logic = Sequencer(n, params.t_ref_s, params.mid_delay_s, params.late_delay_s)
    controls = logic.controls()
    for _ in range(LOCK_BOUND):
        cycle = plant.step(controls)
        controls = logic.step(Observation(cycle.div_edges, cycle.dec))
        if logic.lock:
            return plant, logic, controls
    return None


def run(plant, logic, controls, cycles, shift=None, compiled=True):
    """Output phase (ring radians) at each REF edge against its unshifted time, and whether lock held.

    Each edge k comes shift[k] late. Compiled, the edges in the lock gear run in model/lockgear.py's
    kernel and the rest on the Python path; both give the same figures.
    """
    shift = np.zeros(cycles) if shift is None else np.asarray(shift, dtype=float)
    if shift.shape != (cycles,):
        raise ValueError(f"run: {shift.shape} shifts for {cycles} edges")
    output = np.empty(cycles)
    ratios = np.full(cycles, plant.drift)
    held = True
    k = 0
    while k < cycles:
        if compiled and lockgear.ready(plant, logic):
            k, _, _, held = lockgear.run(plant, logic, ratios, k, logic.acc, logic.acc, held, shift, output)
            controls = logic.controls()
            if k == cycles:
                break
        controls.ref_shift_s = shift[k]
        cycle = plant.step(controls)
        omega = 2 * math.pi * max(cycle.f_ring_hz, 1.0)
        output[k] = cycle.phase_err_rad + omega * controls.ref_shift_s
        controls = logic.step(Observation(cycle.div_edges, cycle.dec))
        held = held and logic.lock
        k += 1
    return output, held, controls


# ------------------------------------------------------------------------------------------------
# linear response after trim
# ------------------------------------------------------------------------------------------------
def response(params, n, seed, state=None, records=RESPONSE_RUNS, cycles=RESPONSE_CYCLES,
             frequencies=RESPONSE_MHZ):
    """Closed-loop gain (complex: output phase over a small reference phase modulation) at each
    modulation frequency in MHz (columns), one row a record.

    Every record starts from the same locked state with its own generator and flicker state. Each
    modulated run is read against a run of the same record without the modulation, on the same
    draws, so the lock-in sees the loop's answer to the modulation and little of the noise, while
    the noise and the bang-bang decisions still move the loop as they do in lock. A run takes
    RESPONSE_LEAD modulated cycles and then locks in over about `cycles` more, a whole number of
    modulation periods.
    """
    state = state or locked(params, n, seed)
    if state is None:
        return None
    if records < 1 or cycles < 1:
        raise ValueError(f"response: {records} records of {cycles} cycles")
    omega = 2 * math.pi * n * params.f_ref_hz
    periods = [round(params.f_ref_hz / (f_mod * 1e6) * 16) / 16 for f_mod in frequencies]
    counts = [max(1, round(cycles / round(16 * period))) * round(16 * period) for period in periods]
    gains = np.empty((records, len(frequencies)), dtype=complex)
    for record in range(records):
        plant, logic, controls = copy.deepcopy(state)
        plant.reseed([seed, n, record])
        free, _, _ = run(plant, logic, controls, RESPONSE_LEAD + max(counts))
        for column, (period, count) in enumerate(zip(periods, counts)):
            carrier = np.exp(2j * math.pi * np.arange(RESPONSE_LEAD + count) / period)
            modulation = RESPONSE_RAD * carrier.imag
            plant, logic, controls = copy.deepcopy(state)
            plant.reseed([seed, n, record])
            output, _, _ = run(plant, logic, controls, len(carrier), modulation / omega)
            answer = (output - free[:len(carrier)])[RESPONSE_LEAD:]
            # lock-in of the answer over that of the modulation, both over the same whole periods
            demodulate = np.conj(carrier[RESPONSE_LEAD:])
            gains[record, column] = (np.sum((answer - answer.mean()) * demodulate)
                                     / np.sum(modulation[RESPONSE_LEAD:] * demodulate))
    return gains


def gains_db(gains):
    """|H| in dB of the records' mean (the figure) and of each record (its spread), from response()."""
    gains = np.atleast_2d(np.asarray(gains, dtype=complex))
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise ValueError("gains: no records, or a record that is not finite or is zero")
    return 20 * np.log10(np.abs(gains.mean(axis=0))), 20 * np.log10(np.abs(gains))


def peaking_db(gains_db):
    return max(0.0, float(np.max(gains_db)))


def spread(values, figure=None):
    """Range of the records' values: in percent of the figure where one is given, else as is. A
    value or figure that could not be measured (NaN) gives NaN."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"spread: {values.size} values; a list of two or more is needed")
    if figure is not None and not figure > 0 and not math.isnan(figure):
        raise ValueError(f"spread: a figure of {figure!r} to refer it to")
    width = float(values.max() - values.min())
    if figure is None:
        return width
    return 100 * width / figure


# ------------------------------------------------------------------------------------------------
# the response at the trims the calibration lands on
# ------------------------------------------------------------------------------------------------
def trims_landed(starts, n, own):
    """Lowest and highest TRIM of the locked cold starts at rate n, own (the read's lock) included."""
    found = {start.trim for start in starts if start.n == n and math.isfinite(start.lock_us)}
    found.add(own)
    return min(found), max(found)


def at_trim(state, trim, cycles=TRIM_SETTLE):
    """A copy of a locked state with another TRIM, settled on it; None if lock is lost."""
    plant, logic, controls = copy.deepcopy(state)
    if trim == logic.trim:
        return plant, logic, controls
    logic.trim = trim
    _, held, controls = run(plant, logic, logic.controls(), cycles)
    return (plant, logic, controls) if held else None


def read_rows(gains):
    """(bandwidth, the records' bandwidths, peaking, the records' peaking) of one read."""
    pooled, records = gains_db(gains)
    return (bandwidth_mhz(pooled), [bandwidth_mhz(g) for g in records], peaking_db(pooled),
            [peaking_db(g) for g in records])


def response_rows(reads):
    """Bandwidth and peaking rows, each with its spread over the records.

    reads[n] maps each TRIM read at rate n to its response() gains (None where the read failed).
    A rate's least bandwidth is read at its lowest TRIM and its most at its highest; its peaking is
    the larger of the two. The rows across rates take the worst rate, and their spreads the range
    over the records of each record's own worst rate.
    """
    nan = float("nan")
    out = {}
    least, most, peaks = [], [], []
    for n in RATES:
        read = reads.get(n) or {}
        if not read or any(gains is None for gains in read.values()):
            for name in ("bw_n{}_mhz", "bw_n{}_spread_pct", "bw_n{}_high_mhz", "bw_n{}_high_spread_pct",
                         "peaking_n{}_db", "peaking_n{}_spread_db"):
                out[name.format(n)] = nan
            least.append(None)
            continue
        low, high = min(read), max(read)
        bw_low, records_low, peak_low, peaks_low = read_rows(read[low])
        bw_high, records_high, peak_high, peaks_high = read_rows(read[high])
        peak, records_peak = max((peak_low, peaks_low), (peak_high, peaks_high), key=lambda pair: pair[0])
        out[f"trim_n{n}_low"] = low
        out[f"trim_n{n}_high"] = high
        out[f"bw_n{n}_mhz"] = bw_low
        out[f"bw_n{n}_spread_pct"] = spread(records_low, bw_low)
        out[f"bw_n{n}_high_mhz"] = bw_high
        out[f"bw_n{n}_high_spread_pct"] = spread(records_high, bw_high)
        out[f"peaking_n{n}_db"] = peak
        out[f"peaking_n{n}_spread_db"] = spread(records_peak)
        least.append((bw_low, records_low))
        most.append((bw_high, records_high))
        peaks.append((peak, records_peak))
    if any(entry is None for entry in least):
        for name in ("bw_min_mhz", "bw_min_spread_pct", "bw_max_mhz", "bw_max_spread_pct", "peaking_db",
                     "peaking_spread_db"):
            out[name] = nan
        return out

    def across(pairs, pick):
        figure = float(pick([pair[0] for pair in pairs]))
        records = pick(np.asarray([pair[1] for pair in pairs], dtype=float), axis=0)
        return figure, records
    bw_min, records = across(least, np.min)
    out["bw_min_mhz"], out["bw_min_spread_pct"] = bw_min, spread(records, bw_min)
    bw_max, records = across(most, np.max)
    out["bw_max_mhz"], out["bw_max_spread_pct"] = bw_max, spread(records, bw_max)
    peak, records = across(peaks, np.max)
    out["peaking_db"], out["peaking_spread_db"] = peak, spread(records)
    return out


def bandwidth_mhz(gains_db, frequencies=RESPONSE_MHZ):
    """First -3 dB crossing, linear in log f between points."""
    for k in range(1, len(gains_db)):
        if gains_db[k] < -3 <= gains_db[k - 1]:
            ratio = (-3 - gains_db[k - 1]) / (gains_db[k] - gains_db[k - 1])
            return math.exp(math.log(frequencies[k - 1]) + ratio * math.log(frequencies[k] / frequencies[k - 1]))
    return float("nan")


# ------------------------------------------------------------------------------------------------
# jitter by source at 3.2 GHz
# ------------------------------------------------------------------------------------------------
def jitter_ps(params, seed, state=None):
    state = state or locked(params, 32, seed)
    if state is None:
        return None
    figures = {}
    for source in ("total",) + SOURCES:
        plant, logic, controls = copy.deepcopy(state)
        for name in SOURCES:
            plant.noise_gain[name] = 1.0 if source in ("total", name) else 0.0
        output, _, _ = run(plant, logic, controls, JITTER_CYCLES)
        frequency, psd = signal.welch(output - output.mean(), fs=params.f_ref_hz, nperseg=JITTER_SEGMENT,
                                      detrend="linear")
        band = (frequency >= JITTER_BAND_HZ[0]) & (frequency <= JITTER_BAND_HZ[1])
        variance = np.trapezoid(psd[band], frequency[band])
        figures[source] = math.sqrt(variance) / (2 * math.pi * 32 * params.f_ref_hz) * 1e12
    return figures


# ------------------------------------------------------------------------------------------------
# hold range, PDEN step, drift
# ------------------------------------------------------------------------------------------------
def holds(params, state, offset_hz):
    """True when the proportional path alone holds a frequency offset: no ring cycle slips.

    Judged on the phase that the ring gains on N reference periods over the run's second half; a
    loop that slips now and then can still average close to the target frequency.
    """
    plant, logic, controls = copy.deepcopy(state)
    plant.noise = False
    plant.f_offset_hz = offset_hz
    code = logic.acc / CODE_LSB
    frozen = Controls(band=controls.band, cells=int(code), rcbyp=False, trim=controls.trim, pden=True,
                      sel=controls.sel, fraction=code - int(code))
    target = RATES[min(controls.sel, 4)] * params.f_ref_hz
    frequencies = []
    for k in range(HOLD_CYCLES):
        cycle = plant.step(frozen)
        if k >= HOLD_CYCLES // 2:
            frequencies.append(cycle.f_ring_hz)
    gained = np.sum(np.asarray(frequencies) - target) * params.t_ref_s
    return abs(gained) < 0.5


def hold_mhz(params, state):
    limits = []
    for sign in (1, -1):
        low, high = 0.0, 20e6
        for _ in range(10):
            middle = (low + high) / 2
            if holds(params, state, sign * middle):
                low = middle
            else:
                high = middle
        limits.append(low)
    return min(limits) / 1e6


def pden_step_mhz(params, n, trim):
    """Ring's move at PDEN's rise: the kick's phase a cycle, and the residual leaving gmprop."""
    plant = Plant(params, n, noise=False)
    kick_hz = params.kick_c * params.kick_rad_per_c / (2 * math.pi * params.t_ref_s)
    gm = params.gm_a_per_v[trim]
    band = nearest_band(plant, n)
    current = plant.dac_i[32]
    kring = (plant.f_at_current(band, current + 1e-6) - plant.f_at_current(band, current - 1e-6)) / 2e-6
    return (abs(kick_hz) + abs(kring * gm * params.pden_residual_v)) / 1e6


def nearest_band(plant, n):
    target = n * plant.params.f_ref_hz
    return int(np.argmin([abs(plant.f_free(band, 32) - target) for band in range(64)]))


def drift_ramp(params, span=DRIFT_SPAN_C, rate_c_per_ms=DRIFT_C_PER_MS):
    """The ring's f multiplier at each REF edge: corner temperature to cold, to hot, and back.

    The multiplier is linear in temperature between the cold fit, the corner's own fit and the hot
    fit. At tt the lock gear moves one 2^-14 cell a decision, and the DAC's smallest step in the
    slide's codes is 4.9 MHz, so it slews 31 MHz/ms or 27 C/ms at 1.15 MHz/C. The ramp of 12 C/ms
    stays under half of that.
    """
    cold, hot = span
    if not cold <= params.temp_c <= hot:
        raise ValueError(f"drift: corner at {params.temp_c} C outside the slide {cold} .. {hot} C")
    if rate_c_per_ms <= 0:
        raise ValueError(f"drift: rate {rate_c_per_ms!r} C/ms must be positive")
    points = {DRIFT_SPAN_C[0]: params.drift_cold_ratio, params.temp_c: 1.0,
              DRIFT_SPAN_C[1]: params.drift_hot_ratio}
    fit_c = sorted(points)
    fit_ratio = [points[c] for c in fit_c]
    cycles_per_c = 1e-3 / rate_c_per_ms * params.f_ref_hz
    legs = []
    for start, stop in ((params.temp_c, cold), (cold, hot), (hot, params.temp_c)):
        cycles = int(round(abs(stop - start) * cycles_per_c))
        if cycles:
            legs.append(np.linspace(start, stop, cycles))
    return np.interp(np.concatenate(legs), fit_c, fit_ratio)


def drift_lock(params, seed, span=DRIFT_SPAN_C, rate_c_per_ms=DRIFT_C_PER_MS, compiled=True):
    """Lock at 3.2 GHz held while the ring slides over the temperature span and back.

    Compiled, the edges in the lock gear run in model/lockgear.py's kernel and the rest (an edge at
    which LOCK is set or lost, and any relock) on the Python path; both give the same figures.
    """
    ramp = drift_ramp(params, span, rate_c_per_ms)
    state = locked(params, 32, seed)
    if state is None:
        return 0, float("nan"), float("nan")
    plant, logic, controls = state
    low = high = logic.acc
    held = True
    ratios = ramp.tolist()
    k = 0
    while k < len(ratios):
        if compiled and lockgear.ready(plant, logic):
            k, low, high, held = lockgear.run(plant, logic, ramp, k, low, high, held)
            controls = logic.controls()
            if k == len(ratios):
                break
        plant.drift = ratios[k]
        cycle = plant.step(controls)
        controls = logic.step(Observation(cycle.div_edges, cycle.dec))
        low = min(low, logic.acc)
        high = max(high, logic.acc)
        held = held and logic.lock
        k += 1
    return int(held), low / CODE_LSB, high / CODE_LSB


# ------------------------------------------------------------------------------------------------
# all figures
# ------------------------------------------------------------------------------------------------
def figures(params, seed=1, drift=True):
    out = {}
    starts = cold_starts(params, seed)
    lock_bound_us = LOCK_BOUND * params.t_ref_s * 1e6
    out["lock_us"] = worst(min(r.lock_us, lock_bound_us) for r in starts)
    out["unlocked"] = sum(not math.isfinite(r.lock_us) for r in starts)
    out["wrong_harmonic"] = sum(r.harmonic_off != 0 for r in starts)
    errors = [abs(r.handover_err_hz) / 1e6 for r in starts if math.isfinite(r.handover_err_hz)]
    out["handover_err_mhz"] = worst(errors) if len(errors) == len(starts) else float("nan")
    out["cold_starts"] = len(starts)

    hold, steps, reads = [], [], {}
    states = {}
    for n in RATES:
        state = locked(params, n, seed + n)
        states[n] = state
        if state is None:
            hold.append(float("nan"))
            continue
        reads[n] = {}
        for trim in sorted(set(trims_landed(starts, n, state[1].trim))):
            here = at_trim(state, trim)
            reads[n][trim] = None if here is None else response(params, n, seed + n, here)
        hold.append(hold_mhz(params, state))
        steps.append(pden_step_mhz(params, n, state[1].trim))
    out.update(response_rows(reads))
    out["hold_mhz"] = worst(hold, min) if all(map(math.isfinite, hold)) else float("nan")
    out["pden_step_mhz"] = worst(steps) if len(steps) == len(RATES) else float("nan")

    jitter = jitter_ps(params, seed, states[32])
    if jitter is None:
        out["jitter_ps"] = float("nan")
    else:
        out["jitter_ps"] = jitter["total"]
        for source in SOURCES:
            out[f"jitter_{source}_ps"] = jitter[source]

    if drift:
        ok, low, high = drift_lock(params, seed)
        out["drift_lock_ok"] = ok
        out["drift_code_min"] = low
        out["drift_code_max"] = high
    return out
