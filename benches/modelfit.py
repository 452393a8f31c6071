#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# modelfit.py: block measurements reduced to model parameters
# ------------------------------------------------------------------------------------------------
import math
import re

import numpy as np

BANDS = 64
CODES = 64
TRIMS = 16
WINDOW_RATIO = (280 / 140, 225 / 140, 190 / 140, 160 / 140, 1.0)   # pulse's design, SEL 0 .. 4 over SEL 4
BOLTZMANN = 1.380649e-23


class FitError(ValueError):
    pass


# ---- reading ngspice output ----------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fields(line):
    """name = number pairs of one line, as floats."""
    found = {name: float(value) for name, value in re.findall(rf"(\w+) = ({NUMBER})(?=\s|$)", line)}
    if not found:
        raise FitError(f"no figures in the line {line.strip()!r}")
    return found


def tagged(text, tag, keys):
    """{index: fields} of the lines 'TAG INDEX: ...'; every line must carry every key."""
    runs = {}
    for index, rest in re.findall(rf"(?m)^{tag} (\d+): (.*)$", text):
        found = fields(rest)
        missing = [key for key in keys if key not in found]
        if missing:
            raise FitError(f"{tag} {index}: no {', '.join(missing)} in {rest.strip()!r}")
        runs[int(index)] = found
    return runs


def table(path, columns):
    """Columns of a wrdata file (header line of names, then numbers)."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: too few rows, ragged or not finite")
    return [data[:, names.index(name)] for name in columns]


# ---- ring ------------------------------------------------------------------------------------------
def ring_table(points, codes, shape_code):
    """f of all 64 bands at each code, from measured (band, code) -> Hz. At shape_code the period
    is fitted as a cubic in the band code over at least four measured bands; at every other code
    it is an affine map of that curve (a + k T), fitted to at least two measured bands. The period
    is not linear in the band code, but its shape barely moves with the code."""
    if shape_code not in codes:
        raise FitError(f"the shape code {shape_code} is not among the codes {codes}")

    def measured(code):
        found = sorted((band, f) for (band, c), f in points.items() if c == code)
        return np.array([b for b, _ in found], dtype=float), 1 / np.array([f for _, f in found])

    bands, period = measured(shape_code)
    if len(bands) < 4:
        raise FitError(f"code {shape_code}: {len(bands)} bands measured, 4 are needed")
    if np.any(np.diff(period) <= 0):
        raise FitError(f"code {shape_code}: the period does not rise with the band code")
    shape = np.polyval(np.polyfit(bands, period, 3), np.arange(BANDS))
    if np.any(np.diff(shape) <= 0) or np.any(shape <= 0):
        raise FitError(f"code {shape_code}: the fitted period is not monotonic over the bands")
    rows = np.zeros((BANDS, len(codes)))
    for column, code in enumerate(codes):
        if code == shape_code:
            rows[:, column] = 1 / shape
            continue
        bands, period = measured(code)
        if len(bands) < 2:
            raise FitError(f"code {code}: {len(bands)} bands measured, 2 are needed")
        if np.any(np.diff(period) <= 0):
            raise FitError(f"code {code}: the period does not rise with the band code")
        scale, offset = np.polyfit(shape[bands.astype(int)], period, 1)
        modelled = offset + scale * shape
        if not scale > 0 or np.any(modelled <= 0):
            raise FitError(f"code {code}: the period does not follow the shape of code {shape_code}")
        rows[:, column] = 1 / modelled
    for band in range(BANDS):
        if np.any(np.diff(rows[band]) <= 0):
            raise FitError(f"band {band}: f does not rise with the DAC code")
    return rows.tolist()


def fit_error(points, codes, table_rows):
    """Largest relative difference of the table from its own measured points."""
    worst = 0.0
    for (band, code), f in points.items():
        worst = max(worst, abs(table_rows[band][codes.index(code)] / f - 1))
    return worst


def crossings(time, signal):
    """Rising zero crossings, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def isf_steps(time, diff, free_time, free_diff, kick_times, period_hint, recover=1.0):
    """(kick phase after the last rising crossing in rad, phase step in rad, period) a kick,
    positive when the crossings come earlier (phase advanced). Every rising crossing of the kicked
    run is referred to the same crossing of the free run, which carries the ring's own settling and
    the dividers' pattern; a kick's step is the change of that shift's mean from the interval
    before it (back to the last kick's recovery) to the interval after its own recovery of
    `recover` periods."""
    edges = crossings(time, diff)
    free = crossings(free_time, free_diff)
    kick_times = np.asarray(kick_times, dtype=float)
    for name, found in (("kicked", edges), ("free", free)):
        if len(found[found < kick_times[0]]) < 4 or found[-1] < kick_times[-1] + (recover + 1) * period_hint:
            raise FitError(f"the {name} run: too few rising crossings, the ring did not run")
    period = float(np.median(np.diff(free[free > kick_times[0]])))
    if not 0.5 < period / period_hint < 2:
        raise FitError(f"period {period:.4g} s is far from the estimate {period_hint:.4g} s")

    # each kicked crossing against the nearest free one, a shift under half a period
    nearest = np.clip(np.searchsorted(free, edges), 1, len(free) - 1)
    nearest -= (edges - free[nearest - 1]) < (free[nearest] - edges)
    shift = edges - free[nearest]
    if np.any(np.abs(shift) > period / 2) or len(np.unique(nearest)) != len(nearest):
        raise FitError("the kicked run's crossings do not pair with the free run's")

    starts = np.r_[kick_times[0] - 3 * period, kick_times + recover * period]
    ends = np.r_[kick_times, kick_times[-1] + (recover + 3) * period]
    means = []
    for k, (start, end) in enumerate(zip(starts, ends)):
        inside = (edges > start) & (edges < end)
        if not np.any(inside):
            raise FitError(f"kick {max(k - 1, 0)}: no crossing between its recovery and the next kick")
        means.append(shift[inside].mean())
    steps = -2 * math.pi * np.diff(means) / period
    phases = [2 * math.pi * ((kick - edges[edges < kick][-1]) / period % 1.0) for kick in kick_times]
    return np.array(phases), steps, period


CTRL_PAIR = 0.02            # periods: the spread of the two runs' shift before the step


def ctrl_step_phase(time, diff, free_time, free_diff, t_step, period_hint):
    """(time from the step, ring phase advance in cycles) of each rising crossing after a current
    step into CTRL at t_step in one run, against the same crossing of a run on the same time base
    without the step. The run without the step carries the ring's own settling and the dividers'
    load pattern, so both cancel; the runs' standing shift over the three periods before the step is
    taken off. Crossings after the step pair in order, as the stepped ring may gain more than half
    a cycle."""
    edges = crossings(time, diff)
    free = crossings(free_time, free_diff)
    before = edges[(edges > t_step - 3 * period_hint) & (edges < t_step)]
    if len(before) < 2:
        raise FitError(f"CTRL step: {len(before)} crossings in the three periods before the step")
    nearest = np.clip(np.searchsorted(free, before), 1, len(free) - 1)
    nearest -= (before - free[nearest - 1]) < (free[nearest] - before)
    shift = before - free[nearest]
    if np.ptp(shift) > CTRL_PAIR * period_hint:
        raise FitError("CTRL step: the two runs' crossings do not pair before the step")
    first = int(nearest[-1]) + 1
    after = edges[edges >= t_step]
    count = min(len(after), len(free) - first)
    if count < 8:
        raise FitError(f"CTRL step: {count} crossings after the step, at least 8 are needed")
    after = after[:count]
    period = float(np.median(np.diff(free[max(first - 2, 0):first + count])))
    if not 0.5 < period / period_hint < 2:
        raise FitError(f"CTRL step: period {period:.4g} s is far from the estimate {period_hint:.4g} s")
    return after - t_step, -(after - free[first:first + count] - shift.mean()) / period


CTRL_STEP_LEAST = 0.02      # cycles: the dividers' load pattern moves single crossings by about 0.003
CTRL_SETTLED = 0.1          # the third quarter of the read against its last, in frequency


def ctrl_response(t, df_hz, delay_s, tau_s):
    """Phase advance in cycles of a ring whose frequency steps by df_hz through a pure delay and
    then one pole, for a current step into CTRL at t = 0."""
    u = np.clip(np.asarray(t, dtype=float) - delay_s, 0, None)
    return df_hz * (u - tau_s * (1 - np.exp(-u / tau_s)))


def ctrl_fit(t, advance):
    """(delay in s, pole in Hz, frequency step in Hz, rms error in percent) of CTRL's answer from the
    phase advance after a current step into CTRL. The frequency step is the advance's slope over the
    read's last quarter, which must hold within CTRL_SETTLED of the slope over its third quarter;
    with it fixed, delay and pole are fitted by least squares of ctrl_response on the advance, so
    that the fit keeps the settled answer's phase lag (delay plus time constant). The rms error is
    that of the fitted advance over the rms of the measured one. Delay and pole must settle to 95%
    inside the read."""
    from scipy.optimize import curve_fit
    t = np.asarray(t, dtype=float)
    advance = np.asarray(advance, dtype=float)
    if t.ndim != 1 or len(t) < 8 or t.shape != advance.shape or not (np.isfinite(t).all() and np.isfinite(advance).all()):
        raise FitError("CTRL step: too few or bad points")
    if np.any(np.diff(t) <= 0) or t[0] < 0:
        raise FitError("CTRL step: the crossings' times do not rise from the step")
    span = t[-1]

    def slope(low, high):
        inside = (t >= low * span) & (t <= high * span)
        if inside.sum() < 3:
            raise FitError("CTRL step: fewer than three crossings in a quarter of the read")
        return float(np.polyfit(t[inside], advance[inside], 1)[0])

    df = slope(0.75, 1.0)
    if abs(df) * span < CTRL_STEP_LEAST:
        raise FitError(f"CTRL step: the ring moved {df * span:+.4f} cycles after the step, too little to read")
    if abs(slope(0.5, 0.75) / df - 1) > CTRL_SETTLED:
        raise FitError(f"CTRL step: the frequency has not settled: {slope(0.5, 0.75) / 1e6:.2f} MHz over the "
                       f"read's third quarter against {df / 1e6:.2f} MHz over its last")
    # the settled line meets zero at delay + tau; start with half of it each (in ns: the solver's
    # steps and tolerances need parameters near unity)
    lag = float(np.clip(np.mean(t[t >= 0.75 * span] - advance[t >= 0.75 * span] / df), 0.02 * span, 0.5 * span))
    try:
        (delay_ns, tau_ns), _ = curve_fit(lambda u, delay, tau: ctrl_response(u, df * 1e-9, delay, tau), t * 1e9, advance,
                                          p0=(lag * 5e8, lag * 5e8), bounds=((0.0, 1e-3), (span * 1e9, span * 1e9)))
    except (RuntimeError, ValueError) as error:
        raise FitError(f"CTRL step: no fit ({error})") from None
    delay, tau = delay_ns * 1e-9, tau_ns * 1e-9
    if not delay + 3 * tau < span:
        raise FitError(f"CTRL step: a delay of {delay * 1e9:.2f} ns and a time constant of {tau * 1e9:.2f} ns "
                       f"do not settle inside the {span * 1e9:.1f} ns after the step")
    error = advance - ctrl_response(t, df, delay, tau)
    rms_pct = 100 * math.sqrt(np.mean(error ** 2) / np.mean(advance ** 2))
    return delay, 1 / (2 * math.pi * tau), df, rms_pct


def mid_swing(time, nodes, swinging, period):
    """{node: V} of a ring's start mid-swing from the end of a run: each swinging node at the run's
    last instant, every other node its mean over the last period (nodes: name -> samples)."""
    time = np.asarray(time, dtype=float)
    if not period > 0 or len(time) < 2 or time[-1] - time[0] < 2 * period:
        raise FitError(f"mid-swing start: the run is shorter than two periods of {period:.4g} s")
    missing = [name for name in swinging if name not in nodes]
    if missing:
        raise FitError(f"mid-swing start: no {', '.join(missing)} in the run")
    begin = time[-1] - period
    last = time > begin
    if last.sum() < 2:
        raise FitError("mid-swing start: fewer than two samples in the last period")
    grid = np.r_[begin, time[last]]
    found = {}
    for name, samples in nodes.items():
        samples = np.asarray(samples, dtype=float)
        if samples.shape != time.shape or not np.isfinite(samples).all():
            raise FitError(f"mid-swing start: {name} is ragged or not finite")
        if name in swinging:
            found[name] = float(samples[-1])
        else:
            found[name] = float(np.trapezoid(np.r_[np.interp(begin, time, samples), samples[last]], grid) / period)
    return found


def kick_at_crossing(phases, steps, charge):
    """Phase step per coulomb for a kick at the rising crossing (periodic interpolation)."""
    order = np.argsort(phases)
    x = np.asarray(phases)[order]
    y = np.asarray(steps)[order] / charge
    return float(np.interp(0.0, np.r_[x - 2 * math.pi, x], np.r_[y, y]))


# ---- detector --------------------------------------------------------------------------------------
def wrap_deg(phase):
    return (phase + 180.0) % 360.0 - 180.0


def s_curve(phase_deg, step_v):
    """(phase in rad over -pi .. pi, step in V): sorted, wrapped, closed at both ends. Late ring
    (phase > 0) must give SP > SN near lock."""
    if len(phase_deg) != len(step_v) or len(phase_deg) < 5:
        raise FitError(f"S-curve: {len(phase_deg)} phases and {len(step_v)} steps, 5 needed")
    phase = np.radians(wrap_deg(np.asarray(phase_deg, dtype=float)))
    step = np.asarray(step_v, dtype=float)
    order = np.argsort(phase)
    phase, step = phase[order], step[order]
    if np.any(np.diff(phase) <= 1e-6):
        raise FitError("S-curve: two runs at the same phase")
    if np.diff(np.r_[phase, phase[0] + 2 * math.pi]).max() > math.radians(61):
        raise FitError("S-curve: a gap of more than 60 degrees")
    slope = np.interp(0.05, phase, step) - np.interp(-0.05, phase, step)
    if not slope > 0:
        raise FitError("S-curve: a late ring does not raise SP over SN")
    # the wrapped neighbours close the curve at -pi and +pi
    phase = np.r_[phase[-1] - 2 * math.pi, phase, phase[0] + 2 * math.pi]
    step = np.r_[step[-1], step, step[0]]
    return phase.tolist(), step.tolist()


def lock_phase(phase_deg, step_v):
    """Phase in degrees where the step crosses zero rising (the loop's lock point), the crossing
    nearest zero phase."""
    phase = wrap_deg(np.asarray(phase_deg, dtype=float))
    order = np.argsort(phase)
    phase, step = phase[order], np.asarray(step_v, dtype=float)[order]
    phase = np.r_[phase, phase[0] + 360.0]
    step = np.r_[step, step[0]]
    found = [phase[k] - step[k] * (phase[k + 1] - phase[k]) / (step[k + 1] - step[k])
             for k in range(len(step) - 1) if step[k] < 0 <= step[k + 1]]
    if not found:
        raise FitError("S-curve: no rising zero crossing")
    return float(wrap_deg(min(found, key=lambda x: abs(wrap_deg(x)))))


def kick_per_window(phase_deg, kick_p, kick_n, at_deg=0.0):
    """Differential charge into the ring per window at a phase (the lock point), from the tap
    currents (positive out of the ring into the detector)."""
    phase = wrap_deg(np.asarray(phase_deg, dtype=float))
    differential = -(np.asarray(kick_p) - np.asarray(kick_n)) / 2
    order = np.argsort(phase)
    return float(np.interp(at_deg, phase[order], differential[order]))


# ---- gmprop ----------------------------------------------------------------------------------------
def front_fields(values, first, residual, kick):
    """The model's detector fields from the first front run (leak, window, strobe and taps), the
    PDEN-low residual and the kick a window. The kick field holds the size; the sign of the ring's
    response goes with the impulse sensitivity, where one was measured."""
    values["kick_c"] = abs(kick)
    if "kick_rad_per_c" in values:
        values["kick_rad_per_c"] = math.copysign(values["kick_rad_per_c"], values["kick_rad_per_c"] * kick)
    values["leak_tau_s"] = first["tau"]
    values["pden_residual_v"] = residual
    values["window_s"] = windows(first["window"])
    values["window_delay_s"] = first["centre"]
    values["strobe_delay_s"] = first["strobe"]
    values["mid_delay_s"] = first["mid"]
    values["late_delay_s"] = first["late"]


def gm_offset(vdiff_low, isink_low, vdiff_high, isink_high):
    """Input offset: the input where the TRIM 0 and TRIM 8 curves cross (the same output share, the
    degeneration alone differs, so there the pair's signal current is zero), negated:
    Iout = Iq + Gm (vdiff + offset)."""
    if not np.allclose(vdiff_low, vdiff_high):
        raise FitError("gmprop: the two trims were swept over different inputs")
    gap = np.asarray(isink_high) - np.asarray(isink_low)
    sign = np.sign(gap)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(index) != 1:
        raise FitError(f"gmprop: the TRIM 0 and 8 curves cross {len(index)} times, once expected")
    k = index[0]
    cross = vdiff_low[k] - gap[k] * (vdiff_low[k + 1] - vdiff_low[k]) / (gap[k + 1] - gap[k])
    return -float(cross)


def gm_curve(vdiff, isink, offset):
    """Sink change against the offset-free input x: I(x - offset) - I(-offset)."""
    vdiff = np.asarray(vdiff, dtype=float)
    if np.any(np.diff(vdiff) <= 0):
        raise FitError("gmprop: the curve's inputs do not rise")
    x = vdiff[(vdiff - offset >= vdiff[0]) & (vdiff - offset <= vdiff[-1])]
    current = np.interp(x - offset, vdiff, isink) - np.interp(-offset, vdiff, isink)
    if np.any(np.diff(current) < -1e-12):
        raise FitError("gmprop: the sink falls as SP - SN rises")
    return x.tolist(), current.tolist()


def tracking(kpd_v_per_rad, gm7_a_per_v, icell_a):
    """The trim's figures: Kpd, Gm at TRIM 7 and Icell in the units printed, and Kpd Gm7 / Icell in
    1/rad, the ratio that the trim holds across corners."""
    values = (kpd_v_per_rad, gm7_a_per_v, icell_a)
    if any(isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not math.isfinite(v) or v <= 0
           for v in values):
        raise FitError(f"trim ratio: Kpd, Gm7 and Icell must be positive numbers, not {values!r}")
    kpd, gm7, icell = (float(v) for v in values)
    return {"kpd_v_per_rad": kpd, "gm7_ua_per_v": 1e6 * gm7, "icell_ua": 1e6 * icell,
            "kpd_gm_per_icell": kpd * gm7 / icell}


def curve_span(vdiff):
    """The input that the large-signal curve covers on both sides of zero, in V."""
    vdiff = np.asarray(vdiff, dtype=float)
    if vdiff.ndim != 1 or len(vdiff) < 2 or not np.all(np.isfinite(vdiff)) or not vdiff[0] < 0 < vdiff[-1]:
        raise FitError("gmprop: the curve does not span zero")
    return float(min(-vdiff[0], vdiff[-1]))


def step_settle(grid, step, tolerance=0.05):
    """Time from the input's step after which the normalised step response stays within a share
    `tolerance` of its settled value."""
    try:
        return settle_time(grid, [step], [1.0], tolerance)
    except FitError:
        raise FitError(f"gmprop step: still {100 * tolerance:g}% off its settled value at the end of the "
                       "read") from None


# ---- idac --------------------------------------------------------------------------------------------
GM_STEP_GRID = 0.25e-9     # s between the stored points of gmprop's step response


def gm_step(time, isink, t_jump, horizon):
    """(times from the input's step, output over its settled change) of gmprop on a grid of
    GM_STEP_GRID to `horizon`, from its sink current against time with the input stepped at
    t_jump. The settled change is the mean over the run's last quarter, which must hold within 5%
    of the change."""
    time = np.asarray(time, dtype=float)
    isink = np.asarray(isink, dtype=float)
    before = (time > t_jump - 1e-9) & (time < t_jump)
    end = time[-1]
    if not before.any() or end < t_jump + horizon:
        raise FitError(f"gmprop step: the run ends at {end * 1e9:.1f} ns, before the step's {horizon * 1e9:.0f} ns")
    last = time > end - (end - t_jump) / 4
    start, settled = float(isink[before].mean()), float(isink[last].mean())
    change = settled - start
    if not abs(change) > 1e-12:
        raise FitError("gmprop step: the output did not move")
    if np.abs(isink[last] - settled).max() > 0.05 * abs(change):
        raise FitError("gmprop step: the output has not settled over the run's last quarter")
    grid = np.arange(0.0, horizon + GM_STEP_GRID / 2, GM_STEP_GRID)
    return grid, (np.interp(t_jump + grid, time, isink) - start) / change


def dac_fit(code, isink):
    """(cell current, INL in cells a code) from the endpoints."""
    code = np.asarray(code, dtype=float)
    isink = np.asarray(isink, dtype=float)
    if len(code) != CODES or np.any(np.round(code) != np.arange(CODES)):
        raise FitError(f"idac: {len(code)} codes, 0 .. 63 expected")
    if np.any(np.diff(isink) <= 0):
        raise FitError("idac: the output does not rise with the code")
    cell = (isink[-1] - isink[0]) / (CODES - 1)
    return float(cell), (isink / cell - np.arange(CODES)).tolist()


# ---- comparator, pulse, start-up ---------------------------------------------------------------------
def cmp_offset(vdiff, decision):
    """Input offset of the comparator from SP - SN at each strobe and the decision after it:
    halfway between the highest input deciding 0 and the lowest deciding 1 (where noise or memory
    leaves an overlap, its middle). DEC must be 0 at the lowest input and 1 at the highest."""
    vdiff = np.asarray(vdiff, dtype=float)
    decision = np.asarray(decision)
    if len(vdiff) != len(decision) or len(vdiff) < 2:
        raise FitError("cmp: inputs and decisions do not pair up")
    order = np.argsort(vdiff)
    vdiff, decision = vdiff[order], decision[order]
    if decision[0] != 0 or decision[-1] != 1:
        raise FitError(f"cmp: DEC is {decision[0]} at the lowest input and {decision[-1]} at the highest")
    return float((vdiff[decision == 0].max() + vdiff[decision == 1].min()) / 2)


def windows(window_sel4):
    return [window_sel4 * ratio for ratio in WINDOW_RATIO]


def worst(values):
    """The largest of the values; all must be numbers."""
    values = list(values)
    if not values or any(not math.isfinite(v) for v in values):
        raise FitError(f"no worst of {values!r}")
    return max(values)


def first_steady_edge(edges, period, count=3, tolerance=0.05):
    """The first edge that starts `count` intervals each within tolerance of the period."""
    edges = np.asarray(edges, dtype=float)
    for k in range(len(edges) - count):
        gaps = np.diff(edges[k:k + count + 1])
        if np.all(np.abs(gaps / period - 1) < tolerance):
            return float(edges[k])
    raise FitError(f"no {count} steady periods of {period:.3g} s among {len(edges)} edges")


def crossings_both(time, signal, level=0.0):
    """Crossings of a level in either direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    index = np.nonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)[0]
    return time[index] - signal[index] * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def chain_delay(edge, stages, ring_rising):
    """Delay from the ring's rising crossing to `edge`, back through the stages (each an array of
    its output's edges, from the last stage to the ring's own crossings of either sign): at each
    stage the latest edge before the one it caused. Each stage's delay must be under half its
    input's period, as in every divider here."""
    t = edge
    for number, stage in enumerate(stages):
        before = np.asarray(stage)[np.asarray(stage) < t]
        if len(before) == 0:
            raise FitError(f"chain: no edge of stage {number} before {t:.4g} s")
        t = before[-1]
    rising = np.asarray(ring_rising)[np.asarray(ring_rising) <= t + 1e-15]
    if len(rising) == 0:
        raise FitError(f"chain: no rising ring crossing before {t:.4g} s")
    return float(edge - rising[-1])


def start_time(rails_up, clock_rising, div_rising, clock_period):
    """(first DIV rising edge clocked by a steady D4, less the time both rails were up; every such
    DIV edge). A DIV edge counts when it follows a D4 rising edge by under half a D4 period and
    that edge ends three D4 periods each within 5% of clock_period: an edge that the rising rail
    or a counter still starting gives is left out."""
    clock = np.asarray(clock_rising, dtype=float)
    found = []
    for edge in np.asarray(div_rising, dtype=float):
        before = clock[clock < edge]
        if len(before) < 4 or edge - before[-1] > clock_period / 2:
            continue
        if np.all(np.abs(np.diff(before[-4:]) / clock_period - 1) < 0.05):
            found.append(edge)
    if not found:
        raise FitError(f"start-up: no DIV edge clocked by a steady D4 among {len(div_rising)} DIV edges")
    return float(found[0] - rails_up), np.array(found)


def settle_time(time, signals, targets, tolerance=0.02):
    """First time after which every signal stays within a share `tolerance` of its target to the
    end of the run; the run must end inside."""
    time = np.asarray(time, dtype=float)
    outside = np.zeros(len(time), dtype=bool)
    for signal, target in zip(signals, targets):
        outside |= np.abs(np.asarray(signal, dtype=float) - target) > tolerance * abs(target)
    if outside[-1]:
        raise FitError(f"settling: a signal is still {100 * tolerance:g}% from its target at the end of the run")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


# ---- noise -------------------------------------------------------------------------------------------
def density_at(freq, density, at):
    """A noise density at one frequency, interpolated in log-log."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= at <= freq[-1] or np.any(density <= 0):
        raise FitError(f"noise: {at:.3g} Hz outside the sweep, or a density not positive")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def ring_phase_noise(steps_per_c, s_white, s_flicker_1hz, stages, offset=1e6):
    """(L at the offset in dBc/Hz, 1/f^3 corner in Hz) of the ring from the kick sensitivity
    (rad per coulomb across the cycle) and each stage's differential output noise current
    (white A^2/Hz, flicker A^2 at 1 Hz)."""
    k = np.asarray(steps_per_c, dtype=float)
    if len(k) < 8 or not s_white > 0 or s_flicker_1hz < 0:
        raise FitError("ring noise: too few kicks or no noise")
    rms2 = float(np.mean(k ** 2))
    dc2 = float(np.mean(k)) ** 2
    s_phi = stages * rms2 * s_white / (2 * math.pi * offset) ** 2
    corner = s_flicker_1hz / s_white * dc2 / rms2
    return 10 * math.log10(s_phi / 2), corner
