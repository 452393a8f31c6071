# ------------------------------------------------------------------------------------------------
# test_modelfit.py: known answers of the model bench's reductions
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402


# ---- ring table ----------------------------------------------------------------------------------
def ring_points(bands=(0, 7, 21, 42, 63), codes=(0, 32, 63)):
    # period linear in the band capacitance, 3 ps a band; the code speeds it by up to 10 %
    return {(b, c): 1 / ((250e-12 + 3e-12 * b) / (1 + 0.1 * c / 63)) for b in bands for c in codes}


def test_ring_table_interpolates_every_band():
    rows = modelfit.ring_table(ring_points(), [0, 32, 63], 32)
    assert len(rows) == 64 and all(len(row) == 3 for row in rows)
    assert rows[30][0] == pytest.approx(1 / 340e-12, rel=1e-9)
    assert rows[30][2] == pytest.approx(1.1 / 340e-12, rel=1e-9)


def test_ring_table_needs_four_bands():
    points = ring_points(bands=(0, 21, 63))
    with pytest.raises(FitError, match="4 are needed"):
        modelfit.ring_table(points, [0, 32, 63], 32)


def test_ring_table_maps_the_shape_to_two_bands():
    # the period bows over the bands; at codes 0 and 63 only bands 0 and 63 are measured, and there
    # the period is an affine map of the shape at code 32
    def period(band, code):
        shape = 250e-12 + 3e-12 * band + 0.02e-12 * band ** 2 - 0.0002e-12 * band ** 3
        return (shape + 4e-12 * code / 63) / (1 + 0.1 * code / 63)
    points = {(b, 32): 1 / period(b, 32) for b in (0, 7, 21, 42, 63)}
    points.update({(b, c): 1 / period(b, c) for b in (0, 63) for c in (0, 63)})
    rows = modelfit.ring_table(points, [0, 32, 63], 32)
    for band in (10, 42):
        assert rows[band][0] == pytest.approx(1 / period(band, 0), rel=1e-9)
        assert rows[band][2] == pytest.approx(1 / period(band, 63), rel=1e-9)


def test_ring_table_needs_two_bands_off_the_shape_code():
    points = ring_points(codes=(32,))
    points[(0, 0)] = 3e9
    with pytest.raises(FitError, match="code 0: 1 bands measured"):
        modelfit.ring_table(points, [0, 32], 32)


def test_ring_table_rejects_swapped_bands():
    points = ring_points()
    points[(7, 32)], points[(21, 32)] = points[(21, 32)], points[(7, 32)]
    with pytest.raises(FitError, match="does not rise"):
        modelfit.ring_table(points, [0, 32, 63], 32)
    points = ring_points()
    points[(0, 63)], points[(63, 63)] = points[(63, 63)], points[(0, 63)]
    with pytest.raises(FitError, match="code 63: the period does not rise"):
        modelfit.ring_table(points, [0, 32, 63], 32)


# ---- impulse sensitivity -------------------------------------------------------------------------
def ring_runs(period, kicks, steps, settle=None, pattern=(0, 0, 0, 0), points=200001):
    """(time, free run, kicked run): sines whose phase each kick advances by its step, and whose
    crossings a four-period pattern and a slow settling move alike in both runs."""
    time = np.linspace(0, kicks[-1] + 4 * period, points)
    free = 2 * math.pi * time / period
    if settle:
        free += 0.5 * np.exp(-time / settle)
    cycle = np.floor(free / (2 * math.pi) + 0.25).astype(int)     # moves at the peaks, clear of the crossings
    free += 2 * math.pi * np.asarray(pattern)[cycle % 4] / period
    kicked = free.copy()
    for kick, step in zip(kicks, steps):
        kicked += step * (time >= kick)
    return time, np.sin(free), np.sin(kicked)


def test_isf_steps_known_answer():
    period = 312.5e-12
    kicks = 2e-9 + np.arange(10) * 2.1 * period
    step_true = 0.02 * np.cos(2 * math.pi * 0.1 * np.arange(10))
    time, free, kicked = ring_runs(period, kicks, step_true)
    phases, steps, measured = modelfit.isf_steps(time, kicked, time, free, kicks, period)
    assert measured == pytest.approx(period, rel=1e-4)
    assert steps == pytest.approx(step_true, abs=2e-4)
    assert phases[0] == pytest.approx(2 * math.pi * ((kicks[0] / period) % 1), abs=1e-3)


def test_isf_steps_keeps_the_mean_under_settling_and_the_dividers_pattern():
    # a ring still settling and crossings moved by a four-period pattern, kicks two periods apart,
    # steps with a mean of their own (a period fitted across the kicks would take it away)
    period = 312.5e-12
    kicks = 2e-9 + np.arange(12) * (2 + 1 / 12) * period
    step_true = 0.03 + 0.05 * np.cos(2 * math.pi * np.arange(12) / 12)
    time, free, kicked = ring_runs(period, kicks, step_true, settle=4e-9,
                                   pattern=(3e-12, -1e-12, -3e-12, 1e-12), points=300001)
    _, steps, _ = modelfit.isf_steps(time, kicked, time, free, kicks, period)
    assert steps == pytest.approx(step_true, abs=1e-3)
    assert np.mean(steps) == pytest.approx(0.03, abs=5e-4)


def test_isf_steps_sign_of_a_late_ring():
    period = 312.5e-12
    kicks = 2e-9 + np.arange(6) * 3.1 * period
    time, free, kicked = ring_runs(period, kicks, [0, 0, -0.05, 0, 0, 0], points=100001)
    _, steps, _ = modelfit.isf_steps(time, kicked, time, free, kicks, period)
    assert steps[2] == pytest.approx(-0.05, abs=1e-3)
    assert abs(steps[1]) < 1e-3


def test_isf_steps_fails_on_a_dead_ring():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(FitError, match="did not run"):
        modelfit.isf_steps(time, np.full_like(time, 0.1), time, np.sin(time / 50e-12), [5e-9], 312.5e-12)


def test_isf_steps_fails_on_runs_that_do_not_pair():
    period = 312.5e-12
    time = np.linspace(0, 10e-9, 20001)
    with pytest.raises(FitError, match="do not pair"):
        modelfit.isf_steps(time, np.sin(2 * math.pi * time / (0.8 * period)), time,
                           np.sin(2 * math.pi * time / period), [3e-9, 4e-9], period)


def test_kick_at_crossing_wraps():
    phases = np.array([0.2, 3.0, 6.1])
    steps = np.array([2e-17, 0.0, 0.0]) * 1e15
    assert modelfit.kick_at_crossing(phases, steps, 1e-15) == pytest.approx(
        np.interp(0.0, [6.1 - 2 * math.pi, 0.2], [0.0, 2e13]), rel=1e-9)


# ---- detector ------------------------------------------------------------------------------------
def test_s_curve_sorts_wraps_and_closes():
    phase = [170, -170, 0, 90, -90, 30, -30, 130, -130, 60, -60]
    step = [0.1 * math.sin(math.radians(p)) for p in phase]
    x, y = modelfit.s_curve(phase, step)
    assert x[0] < -math.pi + 0.2 and x[-1] > math.pi - 0.2
    assert np.all(np.diff(x) > 0)
    assert np.interp(math.radians(30), x, y) == pytest.approx(0.05, rel=1e-9)


def test_s_curve_rejects_inverted_sign():
    phase = [-150, -90, -30, 0, 30, 90, 150]
    with pytest.raises(FitError, match="late ring"):
        modelfit.s_curve(phase, [-math.sin(math.radians(p)) for p in phase])


def test_s_curve_rejects_a_gap():
    with pytest.raises(FitError, match="gap"):
        modelfit.s_curve([-170, -100, 0, 10, 20], [0, -1, 0, 1, 2])


def test_kick_per_window_at_lock():
    phase = [-30, 0, 30]
    assert modelfit.kick_per_window(phase, [1e-15, 2e-15, 3e-15], [0, -1e-15, 0]) == pytest.approx(-1.5e-15)


def test_lock_phase_rising_crossing():
    phase = list(range(0, 360, 30))
    step = [math.sin(math.radians(p + 8)) for p in phase]
    assert modelfit.lock_phase(phase, step) == pytest.approx(-8, abs=0.5)
    assert modelfit.lock_phase(phase[::-1], step[::-1]) == pytest.approx(-8, abs=0.5)
    assert modelfit.lock_phase(phase, [-x for x in step]) == pytest.approx(172, abs=0.5)
    with pytest.raises(FitError, match="no rising"):
        modelfit.lock_phase(phase, [1.0] * 12)


def test_kick_per_window_at_the_lock_point():
    phase = [-30, 0, 30]
    assert modelfit.kick_per_window(phase, [1e-15, 2e-15, 3e-15], [0, -1e-15, 0], at_deg=-15) == pytest.approx(
        -1.25e-15)


def test_fields_rejects_garbled_line():
    with pytest.raises(FitError):
        modelfit.fields("phase = nan-ish dv")
    assert modelfit.fields("phase = -1.5 dv = 2E-3") == {"phase": -1.5, "dv": 2e-3}


def test_tagged_needs_every_key():
    with pytest.raises(FitError, match="no dv"):
        modelfit.tagged("run 0: phase = 1\n", "run", ["phase", "dv"])


def test_table_missing_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        modelfit.table(tmp_path / "none.txt", ["a"])


def test_table_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" a b\n 1 2\n 3 x\n")
    with pytest.raises(FitError, match="not numbers"):
        modelfit.table(path, ["a", "b"])


# ---- gmprop --------------------------------------------------------------------------------------
def gm_lines(offset, gm_low=2.5e-6, gm_high=10e-6):
    v = np.arange(-0.03, 0.0301, 0.002)
    return v, 16e-6 + gm_low * (v + offset), v, 16e-6 + gm_high * (v + offset)


def test_gm_offset_known_answer_and_sign():
    assert modelfit.gm_offset(*gm_lines(3e-3)) == pytest.approx(3e-3, abs=1e-9)
    assert modelfit.gm_offset(*gm_lines(-3e-3)) == pytest.approx(-3e-3, abs=1e-9)


def test_gm_offset_fails_without_a_crossing():
    v = np.linspace(-0.03, 0.03, 31)
    with pytest.raises(FitError, match="cross 0 times"):
        modelfit.gm_offset(v, 1e-6 + 0 * v, v, 2e-6 + 0 * v)


def test_gm_curve_removes_offset():
    v = np.arange(-0.4, 0.401, 0.01)
    offset = 0.01
    isink = 16e-6 + 1e-6 * np.tanh((v + offset) / 0.2)
    x, i = modelfit.gm_curve(v, isink, offset)
    assert np.interp(0.0, x, i) == pytest.approx(0.0, abs=1e-15)
    assert np.interp(0.1, x, i) == pytest.approx(1e-6 * math.tanh(0.5), rel=1e-3)


# ---- idac ----------------------------------------------------------------------------------------
def test_dac_fit_cell_and_inl():
    code = np.arange(64)
    isink = 4e-6 * code + 0.4e-6 * np.sin(math.pi * code / 63)
    cell, inl = modelfit.dac_fit(code, isink)
    assert cell == pytest.approx(4e-6, rel=1e-9)
    assert inl[0] == pytest.approx(0.0, abs=1e-12)
    assert max(inl) == pytest.approx(0.1, rel=1e-3)


def test_dac_fit_rejects_short_or_falling():
    with pytest.raises(FitError, match="codes"):
        modelfit.dac_fit(np.arange(32), np.arange(32) * 4e-6)
    isink = np.arange(64) * 4e-6
    isink[10] = isink[9] - 1e-9
    with pytest.raises(FitError, match="does not rise"):
        modelfit.dac_fit(np.arange(64), isink)


# ---- comparator, pulse, start-up -----------------------------------------------------------------
def test_cmp_offset_in_either_order():
    v = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    decision = [0, 0, 0, 1, 1]
    assert modelfit.cmp_offset(v, decision) == pytest.approx(0.5e-3)
    assert modelfit.cmp_offset(v[::-1], decision[::-1]) == pytest.approx(0.5e-3)


def test_cmp_offset_overlap_takes_its_middle():
    v = [-2e-3, -0.3e-3, -0.1e-3, 0.2e-3, 2e-3]
    assert modelfit.cmp_offset(v, [0, 1, 0, 1, 1]) == pytest.approx(-0.2e-3)


def test_cmp_offset_rejects_inverted_sign():
    with pytest.raises(FitError):
        modelfit.cmp_offset([-1e-3, 1e-3], [1, 0])


def test_windows_scale_with_the_design():
    w = modelfit.windows(140e-12)
    assert w[4] == pytest.approx(140e-12) and w[0] == pytest.approx(280e-12)


def test_worst_picks_the_larger_in_either_order():
    assert modelfit.worst([1.0, 2.0]) == 2.0
    assert modelfit.worst([2.0, 1.0]) == 2.0
    with pytest.raises(FitError):
        modelfit.worst([])


def test_first_steady_edge():
    edges = [0.0, 3e-9, 4e-9, 14e-9, 24e-9, 34e-9, 44e-9]
    assert modelfit.first_steady_edge(edges, 10e-9) == pytest.approx(4e-9)
    with pytest.raises(FitError):
        modelfit.first_steady_edge(edges[:4], 10e-9)


# ---- noise ---------------------------------------------------------------------------------------
def test_crossings_both_directions():
    time = np.linspace(0, 1, 1001)
    found = modelfit.crossings_both(time, np.sin(2 * math.pi * 2 * time + 0.1))
    assert len(found) == 4
    assert found[0] == pytest.approx((math.pi - 0.1) / (4 * math.pi), abs=1e-4)


def test_chain_delay_walks_back_through_the_stages():
    # ring 300 ps, its crossings of either sign; a divide by 2 30 ps after each ring crossing
    # (either edge of the ring clocks it here), then DIV 200 ps after a rising edge of that
    ring_rising = np.arange(20) * 300e-12
    ring_both = np.sort(np.r_[ring_rising, ring_rising + 150e-12])
    half = ring_rising[::2] + 150e-12 + 30e-12
    div = half[5] + 200e-12
    assert modelfit.chain_delay(div, [half, ring_both], ring_rising) == pytest.approx(380e-12)
    with pytest.raises(FitError, match="stage 0"):
        modelfit.chain_delay(100e-12, [half, ring_both], ring_rising)


def test_start_time_takes_the_first_clocked_edge():
    # D4 at 1.25 ns from 2 ns after a ragged start; DIV once as the rail rises, then 0.15 ns after
    # a D4 edge every 4 D4 periods
    clock = np.r_[0.8e-9, 1.3e-9, 2e-9 + np.arange(20) * 1.25e-9]
    div = np.r_[1.0e-9, 2e-9 + 1.25e-9 * np.array([1, 5, 9]) + 0.15e-9]
    startup, edges = modelfit.start_time(0.5e-9, clock, div, 1.25e-9)
    assert startup == pytest.approx(2e-9 + 5 * 1.25e-9 + 0.15e-9 - 0.5e-9)
    assert len(edges) == 2
    with pytest.raises(FitError, match="no DIV edge"):
        modelfit.start_time(0.5e-9, clock, div[:2], 1.25e-9)
    with pytest.raises(FitError, match="no DIV edge"):
        modelfit.start_time(0.5e-9, clock[:8], [clock[7] + 0.7e-9], 1.25e-9)


def test_settle_time_waits_for_the_slowest():
    time = np.linspace(0, 100e-9, 1001)
    fast = 1.0 - np.exp(-time / 5e-9)
    slow = 2.0 - np.exp(-time / 20e-9)
    for order in ((fast, slow), (slow, fast)):
        targets = [1.0, 2.0] if order[0] is fast else [2.0, 1.0]
        settled = modelfit.settle_time(time, order, targets, 0.01)
        assert settled == pytest.approx(20e-9 * math.log(1 / 0.02), abs=0.2e-9)
    with pytest.raises(FitError, match="at the end"):
        modelfit.settle_time(time[:300], [fast[:300], slow[:300]], [1.0, 2.0], 0.01)


def test_ring_phase_noise_known_answer():
    k = np.full(16, 1e13)               # rad/C, flat: the corner equals the device's
    level, corner = modelfit.ring_phase_noise(k, 1e-22, 1e-22 * 1e5, 3)
    expected = 10 * math.log10(3 * 1e26 * 1e-22 / (2 * math.pi * 1e6) ** 2 / 2)
    assert level == pytest.approx(expected, abs=1e-9)
    assert corner == pytest.approx(1e5)


def test_density_at_log_log():
    f = np.array([1e3, 1e4, 1e5])
    assert modelfit.density_at(f, 1e-18 * 1e3 / f, 3e3) == pytest.approx(1e-18 / 3, rel=1e-9)
    with pytest.raises(FitError):
        modelfit.density_at(f, 1e-18 * 1e3 / f, 1e6)


def test_ring_phase_noise_fails_without_noise():
    with pytest.raises(FitError):
        modelfit.ring_phase_noise(np.ones(16), 0.0, 0.0, 3)


def test_front_short_run_holds_the_kick_reference():
    import importlib.util
    place = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", place)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # REFIN rises at 1.5 ns; the window closes by 1 ns after it; the reference lies two periods on
    last_window_end = 1.5e-9 + 1.0e-9
    assert bench.FRONT_SHORT >= last_window_end + 20e-12 + 2 / 3.0e9
    deck = (Path(bench.DECKS) / "front.sp").read_text()
    assert "if tk4 > stop" in deck and "error: run" in deck


def test_front_fields_sign_and_copies():
    first = {"tau": 4.7e-9, "window": 1.4e-10,
             "centre": 2e-10, "strobe": 3e-10, "mid": 4e-10, "late": 5e-10}
    values = {"kick_rad_per_c": 2.0e13}
    modelfit.front_fields(values, first, -2e-3, -1.5e-15)
    assert values["kick_c"] == 1.5e-15
    assert values["kick_rad_per_c"] == -2.0e13
    assert values["leak_tau_s"] == 4.7e-9 and values["pden_residual_v"] == -2e-3
    assert values["window_s"] == modelfit.windows(1.4e-10)
    assert (values["window_delay_s"], values["strobe_delay_s"], values["mid_delay_s"], values["late_delay_s"]) == \
        (2e-10, 3e-10, 4e-10, 5e-10)
    values = {"kick_rad_per_c": -2.0e13}
    modelfit.front_fields(values, first, 0.0, 1.5e-15)
    assert values["kick_rad_per_c"] == -2.0e13


def test_front_fields_missing_input_fails():
    with pytest.raises(KeyError):
        modelfit.front_fields({}, {"tau": 1e-9}, 0.0, 1e-15)


# ---- CTRL's step ------------------------------------------------------------------------------------
def stepped_ring(df_hz, delay_s, tau_s, t_step=2e-9, stop=22e-9, f0=3.2e9, creep_hz_per_s=300e3 / 1e-9,
                 pattern_s=(0.6e-12, -0.4e-12, 0.3e-12, -0.5e-12), shift_s=0.0, overshoot=0.0):
    """A ring's differential output whose frequency settles fast and steps by df_hz through a delay
    and one pole at t_step, its crossings moved by a four-period load pattern and, from the start,
    by shift_s. An overshoot adds a damped 120 MHz swing of that share of df_hz after the delay."""
    t = np.linspace(0, stop, 300001)
    after = np.clip(t - t_step, 0, None)
    phase = (f0 * (t - shift_s) + 0.5 * creep_hz_per_s * t ** 2 * np.exp(-t / 10e-9)
             + modelfit.ctrl_response(after, df_hz, delay_s, tau_s))
    if overshoot:
        u = np.clip(after - delay_s, 0, None)
        w = 2 * math.pi * 120e6
        phase += overshoot * df_hz * (np.exp(-u / tau_s) * np.sin(w * u)) / w * (u > 0)
    # the pattern moves at the peaks, away from the crossings
    whole = np.floor(phase - 0.25).astype(int)
    phase = phase + np.array(pattern_s)[whole % 4] * f0
    return t, np.sin(2 * math.pi * phase)


def fit_of(df_hz, delay_s, tau_s, **ring):
    free = stepped_ring(0.0, delay_s, tau_s, **{k: v for k, v in ring.items() if k != "overshoot"})
    stepped = stepped_ring(df_hz, delay_s, tau_s, **ring)
    return modelfit.ctrl_fit(*modelfit.ctrl_step_phase(*stepped, *free, 2e-9, 1 / 3.2e9))


@pytest.mark.parametrize("df_hz, delay_s, tau_s", [(17.6e6, 1.5e-9, 1.0e-9), (14.7e6, 1.2e-9, 1.6e-9),
                                                   (-21.9e6, 0.6e-9, 0.5e-9)])
def test_ctrl_fit_known_answer(df_hz, delay_s, tau_s):
    delay, pole, df, rms = fit_of(df_hz, delay_s, tau_s)
    assert delay == pytest.approx(delay_s, abs=0.03e-9)
    assert 1 / (2 * math.pi * pole) == pytest.approx(tau_s, rel=0.04)
    assert df == pytest.approx(df_hz, rel=0.01)
    assert rms < 1.0


def test_ctrl_fit_catches_a_factor_of_two():
    delay, pole, _, _ = fit_of(17.6e6, 1.5e-9, 1.0e-9)
    twice_delay, _, _, _ = fit_of(17.6e6, 3.0e-9, 1.0e-9)
    _, half_pole, _, _ = fit_of(17.6e6, 1.5e-9, 2.0e-9)
    assert twice_delay / delay == pytest.approx(2, rel=0.05)
    assert pole / half_pole == pytest.approx(2, rel=0.08)


def test_ctrl_fit_sign_follows_the_step():
    assert fit_of(17.6e6, 1.5e-9, 1e-9)[2] > 0
    assert fit_of(-17.6e6, 1.5e-9, 1e-9)[2] < 0


def test_ctrl_fit_error_shows_an_overshoot():
    clean = fit_of(17.6e6, 1.5e-9, 1.0e-9)[3]
    ringing = fit_of(17.6e6, 1.5e-9, 1.0e-9, overshoot=0.8)[3]
    assert ringing > 20 * clean and ringing > 0.1


def test_ctrl_fit_keeps_a_shift_before_the_step_out():
    delay, _, df, _ = fit_of(17.6e6, 1.5e-9, 1e-9, shift_s=40e-12)
    assert delay == pytest.approx(1.5e-9, abs=0.03e-9) and df == pytest.approx(17.6e6, rel=0.01)


def test_ctrl_fit_fails_without_a_step():
    with pytest.raises(FitError, match="too little"):
        fit_of(0.0, 1.5e-9, 1e-9)


def test_ctrl_fit_fails_on_an_answer_that_does_not_settle():
    with pytest.raises(FitError, match="not settled"):
        fit_of(17.6e6, 1.5e-9, 8e-9)


def test_ctrl_fit_reads_the_settled_step_after_an_overshoot():
    # the overshoot has died by the last quarter: the step is the settled one, not the peak
    assert fit_of(17.6e6, 1.5e-9, 1.0e-9, overshoot=0.8)[2] == pytest.approx(17.6e6, rel=0.01)


@pytest.mark.parametrize("t, advance", [
    (np.linspace(0, 8e-9, 20), np.r_[np.linspace(0, 0.1, 19), np.nan]),
    (np.linspace(0, 8e-9, 20), np.linspace(0, 0.1, 19)),
    (np.linspace(8e-9, 0, 20), np.linspace(0, 0.1, 20)),
    (np.linspace(0, 8e-9, 5), np.linspace(0, 0.1, 5)),
])
def test_ctrl_fit_rejects_garbled_input(t, advance):
    with pytest.raises(FitError):
        modelfit.ctrl_fit(t, advance)


def test_ctrl_step_phase_needs_crossings_either_side():
    free = stepped_ring(0.0, 1.5e-9, 1e-9)
    stepped = stepped_ring(17.6e6, 1.5e-9, 1e-9)
    with pytest.raises(FitError, match="after the step"):
        modelfit.ctrl_step_phase(*stepped, *free, 21.5e-9, 1 / 3.2e9)
    with pytest.raises(FitError, match="before the step"):
        modelfit.ctrl_step_phase(*stepped, *free, 0.2e-9, 1 / 3.2e9)


def test_ctrl_step_phase_fails_on_runs_that_do_not_pair():
    free = stepped_ring(0.0, 1.5e-9, 1e-9)
    other = stepped_ring(0.0, 1.5e-9, 1e-9, f0=2.9e9)
    with pytest.raises(FitError, match="do not pair"):
        modelfit.ctrl_step_phase(*other, *free, 6e-9, 1 / 3.2e9)


# ---- the ring started mid-swing --------------------------------------------------------------------
def test_mid_swing_takes_the_last_instant_and_the_slow_means():
    t = np.linspace(0, 3e-9, 3001)
    period = 0.3e-9
    nodes = {"xring.xs1.ef": 1.6 + 0.1 * np.sin(2 * math.pi * t / period + 1),
             "vcm": 0.6 + 0.02 * np.cos(2 * math.pi * t / period) + 1e-3 * t / 3e-9}
    found = modelfit.mid_swing(t, nodes, ("xring.xs1.ef",), period)
    assert found["xring.xs1.ef"] == pytest.approx(nodes["xring.xs1.ef"][-1], abs=1e-12)
    assert found["xring.xs1.ef"] != pytest.approx(1.6, abs=1e-3)
    assert found["vcm"] == pytest.approx(0.6 + 1e-3 * (3e-9 - period / 2) / 3e-9, abs=2e-5)


def test_mid_swing_fails_on_a_missing_node_or_a_short_run():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(FitError, match="no xring.ed"):
        modelfit.mid_swing(t, {"vcm": np.ones_like(t)}, ("xring.ed",), 0.3e-9)
    with pytest.raises(FitError, match="shorter than two periods"):
        modelfit.mid_swing(t, {"vcm": np.ones_like(t)}, (), 2e-9)
    with pytest.raises(FitError, match="not finite"):
        modelfit.mid_swing(t, {"vcm": np.r_[np.ones(300), np.nan]}, (), 0.3e-9)


# ---- gmprop's step response ---------------------------------------------------------------------------
def gm_run(tau_s, change_a=-0.12e-6, jump=2e-9, stop=112e-9, ring=0.0):
    t = np.linspace(0, stop, 20001)
    after = np.clip(t - jump, 0, None)
    shape = 1 - np.exp(-after / tau_s) * np.cos(2 * math.pi * ring * after)
    return t, 15.6e-6 + change_a * shape


@pytest.mark.parametrize("change_a", [-0.12e-6, 0.12e-6])
def test_gm_step_known_answer(change_a):
    grid, step = modelfit.gm_step(*gm_run(5e-9, change_a), 2e-9, 100e-9)
    assert grid[0] == 0 and grid[-1] == pytest.approx(100e-9)
    assert np.diff(grid) == pytest.approx(modelfit.GM_STEP_GRID)
    assert step[np.searchsorted(grid, 5e-9)] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert step[-1] == pytest.approx(1.0, abs=0.01)


def test_gm_step_keeps_an_overshoot():
    grid, step = modelfit.gm_step(*gm_run(20e-9, ring=20e6), 2e-9, 100e-9)
    assert step.max() > 1.3


def test_gm_step_fails_unsettled_or_flat():
    with pytest.raises(FitError, match="settled"):
        modelfit.gm_step(*gm_run(80e-9), 2e-9, 100e-9)
    with pytest.raises(FitError, match="did not move"):
        modelfit.gm_step(*gm_run(5e-9, 0.0), 2e-9, 100e-9)
    with pytest.raises(FitError, match="ends"):
        modelfit.gm_step(*gm_run(5e-9), 2e-9, 120e-9)


def test_gm_step_reads_a_fast_pair_on_the_benchs_read():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches"
                                                  / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # a 0.5 ns pole settles well inside the read; a 20 ns one is still moving in its last quarter
    run = gm_run(0.5e-9, jump=bench.GM_JUMP, stop=bench.GM_JUMP + bench.GM_RUN)
    grid, step = modelfit.gm_step(*run, bench.GM_JUMP, bench.GM_HORIZON)
    assert step[np.searchsorted(grid, 0.5e-9)] == pytest.approx(1 - math.exp(-1), abs=0.02)
    assert modelfit.step_settle(grid, step) == pytest.approx(0.5e-9 * math.log(20), abs=modelfit.GM_STEP_GRID)
    with pytest.raises(FitError, match="settled"):
        modelfit.gm_step(*gm_run(20e-9, jump=bench.GM_JUMP, stop=bench.GM_JUMP + bench.GM_RUN), bench.GM_JUMP,
                         bench.GM_HORIZON)


def test_step_settle_known_answer_and_unsettled():
    grid = np.arange(0, 10.01e-9, 0.25e-9)
    assert modelfit.step_settle(grid, 1 - np.exp(-grid / 1e-9)) == pytest.approx(3.0e-9, abs=0.25e-9)
    assert modelfit.step_settle(grid, 1 - np.exp(-grid / 2e-9)) == pytest.approx(6.0e-9, abs=0.25e-9)
    # a ringing answer (13.5% over at 2 ns) counts until its swing stays inside 5%
    ringing = 1 - np.exp(-grid / 1e-9) * np.cos(2 * math.pi * grid / 4e-9)
    assert modelfit.step_settle(grid, ringing) == pytest.approx(2.75e-9, abs=1e-12)
    with pytest.raises(FitError, match="still"):
        modelfit.step_settle(grid, 1 - np.exp(-grid / 10e-9))


# ---- the trim's ratio and gmprop's span ---------------------------------------------------------------
def test_tracking_known_answer():
    # Kpd 0.347 V/rad, Gm7 7.31 uA/V and Icell 4.24 uA give 0.598
    found = modelfit.tracking(0.347, 7.31e-6, 4.24e-6)
    assert found["kpd_gm_per_icell"] == pytest.approx(0.598, abs=5e-4)
    assert found["kpd_v_per_rad"] == 0.347
    assert found["gm7_ua_per_v"] == pytest.approx(7.31) and found["icell_ua"] == pytest.approx(4.24)
    assert modelfit.tracking(0.347, 2 * 7.31e-6, 4.24e-6)["kpd_gm_per_icell"] == pytest.approx(2 * 0.598, abs=1e-3)
    assert modelfit.tracking(0.347, 7.31e-6, 2 * 4.24e-6)["kpd_gm_per_icell"] == pytest.approx(0.299, abs=5e-4)


@pytest.mark.parametrize("bad", [(0.0, 7e-6, 4e-6), (0.35, -7e-6, 4e-6), (0.35, 7e-6, math.nan),
                                 (0.35, "7e-6", 4e-6), (True, 7e-6, 4e-6)])
def test_tracking_rejects_bad_input(bad):
    with pytest.raises(FitError, match="trim ratio"):
        modelfit.tracking(*bad)


def test_curve_span_known_answer():
    assert modelfit.curve_span(np.arange(-1.2, 1.195, 0.01)) == pytest.approx(1.19, abs=1e-9)
    assert modelfit.curve_span([-0.4, 0.0, 1.2]) == 0.4
    for bad in ([0.1, 0.2, 0.3], [-0.3], [-0.2, math.nan, 0.2]):
        with pytest.raises(FitError, match="span zero"):
            modelfit.curve_span(bad)


def test_gm_curve_over_the_whole_swing_keeps_the_offset_out():
    vdiff = np.round(np.arange(-1.2, 1.2001, 0.01), 6)
    isink = 26e-6 + 7.3e-6 * (vdiff - 1.1e-3)
    offset = modelfit.gm_offset(vdiff, 26e-6 + 3.9e-6 * (vdiff - 1.1e-3), vdiff, 26e-6 + 14.9e-6 * (vdiff - 1.1e-3))
    assert offset == pytest.approx(-1.1e-3, abs=1e-9)
    x, current = modelfit.gm_curve(vdiff, isink, offset)
    assert modelfit.curve_span(x) == pytest.approx(1.19, abs=1e-6)
    assert np.asarray(current) == pytest.approx(7.3e-6 * np.asarray(x), abs=1e-12)
