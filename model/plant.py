# ------------------------------------------------------------------------------------------------
# plant.py: analog loop, one reference cycle a step
# ------------------------------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass
from typing import Optional

import numba
import numpy as np

from .params import BANDS, CODES, RATES, TRIMS

SUBSTEPS = 24                       # ring integration steps a reference cycle
MAX_EDGES = 64                      # DIV edges a cycle, at most
TRIM_CURVE = 7                      # TRIM of gmprop's large-signal curve
FLICKER_POLES_HZ = 1e3 * np.sqrt(10.0) ** np.arange(9)   # 1 kHz .. 10 MHz, half a decade apart
NORMAL_BLOCK = 4096                 # normal draws taken from the generator at once


def rate_of_sel(sel):
    """N for a SEL code; div48 maps codes above 4 to its slowest modulus."""
    if isinstance(sel, bool) or not isinstance(sel, (int, np.integer)) or not 0 <= sel <= 7:
        raise ValueError(f"SEL must be an integer 0 .. 7, got {sel!r}")
    return RATES[min(int(sel), 4)]


def sel_of_rate(n):
    if n not in RATES:
        raise ValueError(f"rate N = {n!r} is not one of {', '.join(map(str, RATES))}")
    return RATES.index(n)


@dataclass
class Controls:
    band:        int                    # B[5:0], 0 fastest
    cells:       int                    # thermometer count after the modulator
    rcbyp:       bool = True
    trim:        int = 7
    pden:        bool = False
    sel:         Optional[int] = None   # None keeps the plant's rate
    ref_shift_s: float = 0.0            # this REF edge's shift from its nominal time
    fraction:    Optional[float] = None # accumulator fraction, for a dither-free DAC


@dataclass
class Cycle:
    div_edges:     np.ndarray           # DIV rising edges after this REF edge, inside the cycle
    dec:           int                  # comparator decision at this cycle's strobe
    f_ring_hz:     float                # mean ring frequency over the cycle, the kick's step included
    phase_err_rad: float                # ring's rising crossing after the window centre
    held_v:        float                # SP - SN just after the window
    dac_a:         float                # DAC current into CTRL, cycle mean
    prop_a:        float                # gmprop current change, cycle mean
    div_moduli:    np.ndarray = None    # ring periods from each DIV edge to the next


# ------------------------------------------------------------------------------------------------
# ring over one cycle
# ------------------------------------------------------------------------------------------------
@numba.njit(cache=False)
def advance_ring(theta, t_start, t_ref, held, tau, gm_scale, gm_offset, curve_v, curve_i, gm_kernel,
                 gm_history, gm_head, dac_target, dac_start, rc_tau, ctrl_i, ctrl_tau, ctrl_history,
                 ctrl_head, ctrl_lag, ctrl_lag_fraction, ring_i, ring_f, scale, f_noise, next_div, modulus,
                 edges):
    """Integrate the ring's phase (cycles) over one reference cycle from the window.

    The held voltage decays with the leak. gmprop sees it through its own step response (gm_kernel,
    one weight a substep, oldest first) over gm_history, a ring buffer of its input held twice over
    so that the newest `taps` entries lie in one run ending at gm_head[0] + taps (a negative head
    starts it settled), and through its large-signal curve at TRIM 7, scaled in output current by
    gm_scale = Gm(TRIM) / Gm(7), as the block's TRIM sets the share of its pair's current that
    reaches CTRL. The curve reaches the input at which SP and SN sit on the rails; past its ends
    their currents are held. The DAC's output settles through its RC (rc_tau = 0: bypassed). The
    ring answers the sum of both through CTRL's delay and then its pole (ctrl_i the pole's state in
    A, NaN to start settled). The delay is ctrl_lag whole substeps plus ctrl_lag_fraction of one;
    ctrl_history keeps the current at both ends of the last ctrl_lag + 2 substeps, newest at
    ctrl_head[0], and is empty without a delay. A DIV edge is recorded each time theta passes
    next_div, which then moves on by the divider's modulus.
    """
    count = 0
    dt = t_ref / SUBSTEPS
    ctrl_decay = math.exp(-dt / ctrl_tau)
    taps = gm_kernel.shape[0]
    slots = ctrl_history.shape[0]
    f_prev = 0.0
    current_prev = 0.0
    prop_sum = 0.0
    dac_sum = 0.0
    for k in range(SUBSTEPS + 1):
        t = k * dt
        v = held * math.exp(-t / tau)

        # gmprop's input history. The window's instant holds the last cycle's final sample; it is
        # read as the new value now and kept as the mean of the two, so that a later tap takes the
        # jump as the trapezoid does.
        before = v
        if gm_head[0] < 0:
            for j in range(2 * taps):
                gm_history[j] = v
            gm_head[0] = 0
        elif k == 0:
            before = gm_history[gm_head[0]]
        else:
            gm_head[0] = (gm_head[0] + 1) % taps
        head = gm_head[0]
        gm_history[head] = v
        gm_history[head + taps] = v
        seen = _dot(gm_kernel, gm_history, head + 1)
        gm_history[head] = 0.5 * (before + v)
        gm_history[head + taps] = gm_history[head]
        prop = _interp(seen + gm_offset, curve_v, curve_i) * gm_scale
        if rc_tau > 0.0:
            dac = dac_target + (dac_start - dac_target) * math.exp(-t / rc_tau)
        else:
            dac = dac_target
        current = dac + prop

        # CTRL's delay and pole, driven by the substep's mean current
        if math.isnan(ctrl_i):
            ctrl_i = current
            for j in range(slots):
                ctrl_history[j, 0] = current
                ctrl_history[j, 1] = current
        elif k > 0:
            if slots == 0:
                drive = 0.5 * (current + current_prev)
            else:
                ctrl_head[0] = (ctrl_head[0] + 1) % slots
                ctrl_history[ctrl_head[0], 0] = current_prev
                ctrl_history[ctrl_head[0], 1] = current
                drive = _delayed_mean(ctrl_history, ctrl_head[0], ctrl_lag, ctrl_lag_fraction)
            ctrl_i = drive + (ctrl_i - drive) * ctrl_decay
        current_prev = current
        f = _ring_f(ctrl_i, ring_i, ring_f) * scale + f_noise
        if k > 0:
            step = 0.5 * (f + f_prev) * dt
            while theta + step >= next_div and count < edges.shape[0]:
                fraction = (next_div - theta) / step if step > 0 else 0.0
                edges[count] = t_start + (k - 1 + fraction) * dt
                count += 1
                next_div += modulus
            theta += step
            weight = 0.5 if k == SUBSTEPS else 1.0
        else:
            weight = 0.5
        prop_sum += weight * prop
        dac_sum += weight * dac
        f_prev = f
    return theta, next_div, count, prop_sum / SUBSTEPS, dac_sum / SUBSTEPS, dac, ctrl_i


@numba.njit(cache=False)
def _delayed_mean(history, head, lag, fraction):
    """Mean current over the substep that ended lag + fraction substeps ago, linear inside each.

    It takes the first 1 - fraction of the substep lag back and the last fraction of the one before.
    A whole lag takes that substep's mean exactly as an undelayed pole would.
    """
    slots = history.shape[0]
    newer = (head - lag) % slots
    if fraction == 0.0:
        return 0.5 * (history[newer, 1] + history[newer, 0])
    older = (newer - 1) % slots
    start, end = history[newer, 0], history[newer, 1]
    first = start + (end - start) * (1.0 - fraction) / 2.0
    start, end = history[older, 0], history[older, 1]
    last = end - (end - start) * fraction / 2.0
    return (1.0 - fraction) * first + fraction * last


def ctrl_lag(delay_s, dt):
    """CTRL's delay as whole substeps and a fraction of one. A delay within 1e-9 substeps of a
    whole number is taken as exactly that number, so that a delay of t_ref / SUBSTEPS is one."""
    steps = delay_s / dt
    if abs(steps - round(steps)) <= 1e-9:
        return int(round(steps)), 0.0
    whole = math.floor(steps)
    return int(whole), steps - whole


def gm_kernel(step_s, step, dt):
    """gmprop's weights on its input's samples dt apart, newest first, from its step response.
    They sum to exactly 1, so the settled gain stays the DC curve's."""
    taps = max(1, int(math.ceil(step_s[-1] / dt)))
    response = np.interp(np.arange(taps) * dt, step_s, step)
    weights = np.diff(np.r_[0.0, response])
    weights[-1] += 1.0 - response[-1]
    return weights


@numba.njit(cache=False, fastmath=True)
def _dot(weights, values, start):
    """weights against values[start:start + len(weights)], summed in any order."""
    total = 0.0
    window = values[start:start + weights.shape[0]]
    for j in range(weights.shape[0]):
        total += weights[j] * window[j]
    return total


@numba.njit(cache=False)
def _ring_f(current, ring_i, ring_f):
    """Piecewise-linear f against the current into CTRL, extended linearly past both ends."""
    last = ring_i.shape[0] - 1
    if current <= ring_i[0]:
        slope = (ring_f[1] - ring_f[0]) / (ring_i[1] - ring_i[0])
        return ring_f[0] + slope * (current - ring_i[0])
    if current >= ring_i[last]:
        slope = (ring_f[last] - ring_f[last - 1]) / (ring_i[last] - ring_i[last - 1])
        return ring_f[last] + slope * (current - ring_i[last])
    return _interp(current, ring_i, ring_f)


@numba.njit(cache=False)
def _interp(x, xp, fp):
    """np.interp on one value, to its last bit, without the array it would build here."""
    last = xp.shape[0] - 1
    if x < xp[0]:
        return fp[0]
    if x >= xp[last]:
        return fp[last]
    low = 0
    high = last
    while high - low > 1:
        middle = (low + high) >> 1
        if xp[middle] <= x:
            low = middle
        else:
            high = middle
    return (fp[low + 1] - fp[low]) / (xp[low + 1] - xp[low]) * (x - xp[low]) + fp[low]


# ------------------------------------------------------------------------------------------------
# plant
# ------------------------------------------------------------------------------------------------
class Plant:
    FAULTS = ("ring_dead", "f_scale", "f_offset_hz", "startup_us", "noise")

    def __init__(self, params, n, seed=1, **faults):
        unknown = sorted(set(faults) - set(self.FAULTS))
        if unknown:
            raise TypeError(f"Plant: unknown fault(s) {', '.join(unknown)}; "
                            f"known: {', '.join(self.FAULTS)}")
        self.params = params
        self.sel = sel_of_rate(n)
        self.rng = np.random.default_rng(seed)
        self.ring_dead = bool(faults.get("ring_dead", False))
        self.f_scale = float(faults.get("f_scale", 1.0))
        self.f_offset_hz = float(faults.get("f_offset_hz", 0.0))
        self.noise = bool(faults.get("noise", True))
        startup_us = faults.get("startup_us", params.startup_us)
        self.startup_s = float(startup_us) * 1e-6
        self.drift = 1.0                # f multiplier for temperature, set by a drift run

        # fixed tables
        p = params
        self.t_ref = p.t_ref_s
        codes = np.asarray(p.ring_codes, dtype=float)
        inl_at = np.interp(codes, np.arange(CODES), np.asarray(p.inl_cells, dtype=float))
        self.ring_i = p.icell_a * (codes + inl_at)
        self.ring_f = np.asarray(p.ring_f_hz, dtype=float)
        self.dac_i = p.icell_a * (np.arange(CODES) + np.asarray(p.inl_cells, dtype=float))
        self.curve_v = np.asarray(p.gm_vdiff_v, dtype=float)
        self.curve_i = np.asarray(p.gm_iout_a, dtype=float)
        self.s_phase = np.asarray(p.phase_rad, dtype=float)
        self.s_step = np.asarray(p.step_v, dtype=float)
        self.gm = np.asarray(p.gm_a_per_v, dtype=float)
        self.rc_tau = 1 / (2 * math.pi * p.rc_pole_hz)
        self.ctrl_tau = 1 / (2 * math.pi * p.ctrl_pole_hz)
        self.ctrl_lag, self.ctrl_lag_fraction = ctrl_lag(p.ctrl_delay_s, self.t_ref / SUBSTEPS)
        self.gm_kernel = gm_kernel(p.gm_step_s, p.gm_step, self.t_ref / SUBSTEPS)
        self.gm_oldest_first = np.ascontiguousarray(self.gm_kernel[::-1])

        # noise: white FM per cycle, flicker FM from first-order sections, white currents
        l_lin = 10 ** (p.ring_l1m_dbc_hz / 10)
        self.s_nu_white = 2 * l_lin * 1e6 ** 2           # Hz^2/Hz at the noise carrier
        spacing = math.log(FLICKER_POLES_HZ[1] / FLICKER_POLES_HZ[0])
        amplitude = self.s_nu_white * p.ring_flicker_corner_hz / FLICKER_POLES_HZ * spacing * 2 / math.pi
        variance = amplitude * FLICKER_POLES_HZ * math.pi / 2
        self.flicker_a = np.exp(-2 * math.pi * FLICKER_POLES_HZ * self.t_ref)
        self.flicker_b = np.sqrt(variance * (1 - self.flicker_a ** 2))
        self.flicker_sigma = np.sqrt(variance)
        self.flicker = (self.rng.standard_normal(len(FLICKER_POLES_HZ)) * self.flicker_sigma).tolist()
        self.flicker_a_list = self.flicker_a.tolist()
        self.flicker_b_list = self.flicker_b.tolist()
        self.white_sigma_hz = math.sqrt(self.s_nu_white / (2 * self.t_ref))
        self.det_sigma_a = math.sqrt(p.det_noise_a2_per_hz / (2 * self.t_ref))
        self.dac_sigma_a = math.sqrt(p.dac_noise_a2_per_hz / (2 * self.t_ref))
        self.noise_gain = {"ring": 1.0, "det": 1.0, "dac": 1.0, "refrx": 1.0}
        self.normals = []
        self.drawn = 0

        # scalar copies for the per-cycle path
        self.s_phase_list = self.s_phase.tolist()
        self.s_step_list = self.s_step.tolist()
        self.gm_list = self.gm.tolist()
        self.dac_list = self.dac_i.tolist()
        self.gains = {}
        self.ring_f_rows = list(self.ring_f)
        self.decay = math.exp(-self.t_ref / p.leak_tau_s)
        self.strobe_decay = math.exp(-(p.strobe_delay_s - p.window_delay_s) / p.leak_tau_s)

        # state
        self.cycle = 0
        self.started = False
        self.theta = 0.0                 # ring phase, cycles, at the window
        self.next_div = 0.0
        self.held = 0.0
        self.dac_node = float(self.dac_i[CODES // 2])
        self.ctrl_i = math.nan           # the ring's current after CTRL's pole; NaN starts it settled
        slots = self.ctrl_lag + 2 if p.ctrl_delay_s > 0 else 0
        self.ctrl_history = np.zeros((slots, 2))            # CTRL's current at both ends of a substep
        self.ctrl_head = np.zeros(1, dtype=np.int64)        # its newest substep
        self.gm_history = np.zeros(2 * len(self.gm_kernel)) # gmprop's input, a substep apart, twice
        self.gm_head = np.array([-1], dtype=np.int64)       # its newest entry; -1 starts it settled
        self.f_last = 0.0
        self.pending = []                # DIV edges, absolute seconds, and the modulus each loaded
        self.edges = np.zeros(MAX_EDGES)
        self.modulus = rate_of_sel(self.sel)    # count in flight, loaded at the last terminal count

    # ---------------------------------------------------------------------------------------------
    # figures without the loop
    # ---------------------------------------------------------------------------------------------
    def f_at_current(self, band, current_a):
        return (_ring_f(float(current_a), self.ring_i, self.ring_f[band]) * self.f_scale * self.drift
                + self.f_offset_hz)

    def kring_hz_per_a(self, band, cells):
        """Ring gain at a band and a settled DAC code."""
        current = self.dac_i[cells]
        return (self.f_at_current(band, current + 1e-7) - self.f_at_current(band, current - 1e-7)) / 2e-7

    def prop_current(self, held_v, trim):
        """gmprop's settled current change at SP - SN = held_v and a TRIM, as the ring's cycles take it."""
        if not 0 <= trim < TRIMS:
            raise ValueError(f"TRIM {trim!r} outside 0 .. {TRIMS - 1}")
        scale = self.gm_list[trim] / self.gm_list[TRIM_CURVE]
        return _interp(float(held_v) + self.params.gm_offset_v, self.curve_v, self.curve_i) * scale

    def f_free(self, band, cells):
        """Ring frequency at a band and a settled DAC code, gmprop at zero input."""
        return self.f_at_current(band, self.dac_i[cells])

    def window_gain(self, modulus):
        """Charge per radian against the S-curve's rate (N = 32): (Tring / pi) sin(pi Tw / Tring)."""
        p = self.params
        f_ring = modulus * p.f_ref_hz
        f_curve = RATES[-1] * p.f_ref_hz
        window = p.window_s[min(self.sel, 4)]
        return (f_curve / f_ring) * math.sin(math.pi * window * f_ring) / math.sin(
            math.pi * p.window_s[-1] * f_curve)

    def step_v(self, phase, modulus=32):
        wrapped = (phase + math.pi) % (2 * math.pi) - math.pi
        key = (self.sel, modulus)
        gain = self.gains.get(key)
        if gain is None:
            gain = self.gains[key] = self.window_gain(modulus)
        return interp(wrapped, self.s_phase_list, self.s_step_list) * gain

    def set_gm_history(self, newest_first):
        """gmprop's input over the substeps before the next window, newest first."""
        taps = len(self.gm_kernel)
        values = np.asarray(newest_first, dtype=float)
        if values.shape != (taps,) or not np.isfinite(values).all():
            raise ValueError(f"gmprop's input history: {taps} finite samples needed, not {values.shape}")
        self.gm_history[:taps] = values[::-1]
        self.gm_history[taps:] = values[::-1]
        self.gm_head[0] = taps - 1

    def reseed(self, seed):
        """A generator of its own from here on, and a flicker state drawn afresh from it, so that runs
        from one state differ in their noise alone and share none of its slow part."""
        self.rng = np.random.default_rng(seed)
        self.normals = []
        self.drawn = 0
        self.flicker = (self.rng.standard_normal(len(FLICKER_POLES_HZ)) * self.flicker_sigma).tolist()

    def normals_next(self, count):
        """The generator's next normal draws, taken in blocks once the ring has started.

        A block holds exactly the values that single draws would give, in the same order, so a run
        is unchanged by it. Before start-up the draws stay single because start-up itself draws.
        """
        if not self.started:
            return self.rng.standard_normal(count).tolist()
        end = self.drawn + count
        if end > len(self.normals):
            self.normals = self.normals[self.drawn:] + self.rng.standard_normal(NORMAL_BLOCK).tolist()
            self.drawn = 0
            end = count
        values = self.normals[self.drawn:end]
        self.drawn = end
        return values

    # ---------------------------------------------------------------------------------------------
    # one reference cycle
    # ---------------------------------------------------------------------------------------------
    def step(self, controls):
        p = self.params
        c = controls
        if not 0 <= c.band < BANDS:
            raise ValueError(f"band {c.band!r} outside 0 .. {BANDS - 1}")
        if not 0 <= c.cells < CODES:
            raise ValueError(f"cells {c.cells!r} outside 0 .. {CODES - 1}")
        if not 0 <= c.trim < TRIMS:
            raise ValueError(f"TRIM {c.trim!r} outside 0 .. {TRIMS - 1}")
        if c.sel is not None and c.sel is not self.sel:
            rate_of_sel(c.sel)
            self.sel = c.sel
        modulus = RATES[min(self.sel, 4)]       # loaded at the next terminal count
        noise = self.noise
        gain = self.noise_gain

        # draws in order: REF, DAC, flicker sections, white FM, detector
        t_edge = self.cycle * self.t_ref + c.ref_shift_s
        if noise:
            draws = self.normals_next(1 if not self.started else 1 + 3 + len(self.flicker))
            t_edge += draws[0] * p.refrx_jitter_s * gain["refrx"]
        t_window = t_edge + p.window_delay_s

        # start-up
        if not self.started and not self.ring_dead and t_edge >= self.startup_s:
            self.started = True
            self.theta = self.rng.random()
            self.next_div = float(math.floor(self.theta) + 1 + int(self.rng.integers(modulus)))
            self.modulus = modulus
            self.window_last = t_window
            if noise:
                draws += self.normals_next(3 + len(self.flicker))
        if not self.started:
            self.cycle += 1
            return Cycle(np.zeros(0), 0, 0.0, 0.0, 0.0, 0.0, 0.0, np.zeros(0, dtype=int))

        # ring from the last horizon to this window
        self.theta += self.f_last * (t_window - self.window_last - self.t_ref)
        self.window_last = t_window

        # detector
        nearest = self.theta - round(self.theta)
        phase = -2 * math.pi * nearest
        theta_window = self.theta
        if c.pden:
            self.held = self.held * self.decay + self.step_v(phase, modulus)
            self.theta += p.kick_c * p.kick_rad_per_c / (2 * math.pi)
        else:
            self.held = p.pden_residual_v

        # comparator
        strobe_v = self.held * self.strobe_decay
        dec = 1 if strobe_v > p.cmp_offset_v else 0

        # DAC target and its RC
        dac = self.dac_list
        if c.fraction is not None:
            low = dac[c.cells]
            high = dac[min(c.cells + 1, CODES - 1)]
            target = low + c.fraction * (high - low)
        else:
            target = dac[c.cells]
        if noise:
            target += draws[1] * self.dac_sigma_a * gain["dac"]
        rc_tau = 0.0 if c.rcbyp else self.rc_tau

        # noise as a frequency offset over the cycle
        f_noise = self.f_offset_hz
        scale = self.f_scale * self.drift
        gm = self.gm_list
        if noise:
            carrier = max(self.f_last, 1.0) / p.ring_noise_carrier_hz
            flicker = self.flicker = [x * a + b * n for x, a, b, n in
                                      zip(self.flicker, self.flicker_a_list, self.flicker_b_list, draws[2:-2])]
            white = draws[-2] * self.white_sigma_hz
            f_noise += (white + flicker_sum(flicker)) * carrier * gain["ring"]
            det_a = draws[-1] * self.det_sigma_a * gm[c.trim] / gm[TRIM_CURVE]
            target += det_a * gain["det"]

        gm_scale = gm[c.trim] / gm[TRIM_CURVE]
        theta_start = self.theta
        self.theta, self.next_div, count, prop_a, dac_a, self.dac_node, self.ctrl_i = advance_ring(
            self.theta, t_window, self.t_ref, self.held, p.leak_tau_s, gm_scale, p.gm_offset_v,
            self.curve_v, self.curve_i, self.gm_oldest_first, self.gm_history, self.gm_head, target,
            self.dac_node, rc_tau, self.ctrl_i, self.ctrl_tau, self.ctrl_history, self.ctrl_head,
            self.ctrl_lag, self.ctrl_lag_fraction, self.ring_i, self.ring_f_rows[c.band], scale, f_noise,
            self.next_div, float(modulus), self.edges)
        if count >= MAX_EDGES:
            raise RuntimeError("plant: more DIV edges in a cycle than the divider can give")
        self.f_last = (self.theta - theta_start) / self.t_ref

        # the kick's step counts in the cycle's mean, or a locked loop with a kick reads as slipping
        f_mean = (self.theta - theta_window) / self.t_ref

        # DIV edges of this cycle, after the divider's delay; each reloads the count from SEL
        pending = self.pending
        if count:
            self.modulus = modulus
            pending.extend((t + p.div_delay_s, modulus) for t in self.edges[:count].tolist())
        end = t_edge + self.t_ref
        due = [edge for edge in pending if edge[0] < end]
        self.pending = [edge for edge in pending if edge[0] >= end]
        div_edges = np.array([max(t - t_edge, 0.0) for t, _ in due], dtype=float)
        div_moduli = np.array([m for _, m in due], dtype=int)

        self.cycle += 1
        return Cycle(div_edges, dec, f_mean, phase, self.held, dac_a, prop_a, div_moduli)


def flicker_sum(values):
    """Sum of the nine flicker sections, added in NumPy's pairwise order to keep runs bit-exact."""
    total = (((values[0] + values[1]) + (values[2] + values[3]))
             + ((values[4] + values[5]) + (values[6] + values[7])))
    for value in values[8:]:
        total += value
    return total


def interp(x, xp, fp):
    """np.interp on one value, to its last bit, without NumPy's call overhead."""
    if x < xp[0]:
        return fp[0]
    if x >= xp[-1]:
        return fp[-1]
    j = bisect.bisect_right(xp, x) - 1
    return (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]) * (x - xp[j]) + fp[j]
