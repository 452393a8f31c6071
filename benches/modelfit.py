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
def ring_table(points, codes):
    """f of all 64 bands at each code, from measured (band, code) -> Hz. At each code the period
    is fitted as a cubic in the band code over the measured bands (at least four)."""
    rows = np.zeros((BANDS, len(codes)))
    for column, code in enumerate(codes):
        measured = sorted((band, f) for (band, c), f in points.items() if c == code)
        if len(measured) < 4:
            raise FitError(f"code {code}: {len(measured)} bands measured, 4 are needed")
        bands = np.array([b for b, _ in measured], dtype=float)
        period = 1 / np.array([f for _, f in measured])
        if np.any(np.diff(period) <= 0):
            raise FitError(f"code {code}: the period does not rise with the band code")
        fit = np.polyfit(bands, period, 3)
        modelled = np.polyval(fit, np.arange(BANDS))
        if np.any(np.diff(modelled) <= 0) or np.any(modelled <= 0):
            raise FitError(f"code {code}: the fitted period is not monotonic over the bands")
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


def isf_steps(time, diff, kick_times, period_hint, recover=1.0):
    """(kick phase after the last rising crossing in rad, phase step in rad, period) a kick. The
    crossings on either side of a kick (those before it back to the last kick's recovery, those
    after its own recovery of `recover` periods up to the next kick) are fitted by two lines of
    one slope; the step is the change of intercept at the kick, positive when the crossings come
    earlier (phase advanced)."""
    edges = crossings(time, diff)
    if len(edges) < 8:
        raise FitError(f"{len(edges)} rising crossings: the ring did not run")
    kick_times = np.asarray(kick_times, dtype=float)
    if len(edges[edges < kick_times[0]]) < 4:
        raise FitError("fewer than four crossings before the first kick")
    ends = np.r_[kick_times[1:], time[-1]]
    starts = np.r_[kick_times[0] - 3 * period_hint, kick_times[:-1] + recover * period_hint]
    phases, steps, periods = [], [], []
    for k, kick in enumerate(kick_times):
        before = edges[(edges > starts[k]) & (edges < kick)]
        after = edges[(edges > kick + recover * period_hint) & (edges < ends[k])]
        if len(before) < 1 or len(after) < 1 or len(before) + len(after) < 3:
            raise FitError(f"kick {k}: too few crossings around it")
        # one slope (the period), two intercepts, cycles counted from the last crossing before
        origin = before[-1]
        n_before = np.round((before - origin) / period_hint)
        n_after = np.round((after - origin) / period_hint)
        rows = np.r_[n_before, n_after]
        design = np.column_stack([rows, np.r_[np.ones(len(before)), np.zeros(len(after))],
                                  np.r_[np.zeros(len(before)), np.ones(len(after))]])
        (period, t_before, t_after), *_ = np.linalg.lstsq(design, np.r_[before, after], rcond=None)
        if not 0.5 < period / period_hint < 2:
            raise FitError(f"kick {k}: period {period:.4g} s is far from the estimate {period_hint:.4g} s")
        phases.append(2 * math.pi * ((kick - origin) / period % 1.0))
        steps.append(-2 * math.pi * (t_after - t_before) / period)
        periods.append(period)
    return np.array(phases), np.array(steps), float(np.median(periods))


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


def kick_per_window(phase_deg, kick_p, kick_n):
    """Differential charge into the ring per window at lock (phase 0), from the tap currents
    (positive out of the ring into the detector)."""
    phase = wrap_deg(np.asarray(phase_deg, dtype=float))
    differential = -(np.asarray(kick_p) - np.asarray(kick_n)) / 2
    order = np.argsort(phase)
    return float(np.interp(0.0, phase[order], differential[order]))


# ---- gmprop ----------------------------------------------------------------------------------------
def gm_offset(vdiff_low, isink_low, vdiff_high, isink_high):
    """Input offset: the input where the TRIM 0 and TRIM 15 curves cross (there the current does
    not depend on Gm), negated: Iout = Iq + Gm (vdiff + offset)."""
    if not np.allclose(vdiff_low, vdiff_high):
        raise FitError("gmprop: the two trims were swept over different inputs")
    gap = np.asarray(isink_high) - np.asarray(isink_low)
    sign = np.sign(gap)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(index) != 1:
        raise FitError(f"gmprop: the TRIM 0 and 15 curves cross {len(index)} times, once expected")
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


# ---- idac --------------------------------------------------------------------------------------------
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
