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
    rows = modelfit.ring_table(ring_points(), [0, 32, 63])
    assert len(rows) == 64 and all(len(row) == 3 for row in rows)
    assert rows[30][0] == pytest.approx(1 / 340e-12, rel=1e-9)
    assert rows[30][2] == pytest.approx(1.1 / 340e-12, rel=1e-9)


def test_ring_table_needs_four_bands():
    points = ring_points(bands=(0, 21, 63))
    with pytest.raises(FitError, match="4 are needed"):
        modelfit.ring_table(points, [0, 32, 63])


def test_ring_table_rejects_swapped_bands():
    points = ring_points()
    points[(7, 0)], points[(21, 0)] = points[(21, 0)], points[(7, 0)]
    with pytest.raises(FitError, match="does not rise"):
        modelfit.ring_table(points, [0, 32, 63])


# ---- impulse sensitivity -------------------------------------------------------------------------
def test_isf_steps_known_answer():
    period = 312.5e-12
    kicks = 4e-9 + np.arange(10) * 3.1 * period
    step_true = 0.02 * np.cos(2 * math.pi * 0.1 * np.arange(10))
    time = np.linspace(0, kicks[-1] + 4 * period, 200001)
    # phase advanced by each kick's step from its time on
    phase = 2 * math.pi * time / period
    for kick, step in zip(kicks, step_true):
        phase += step * (time >= kick)
    phases, steps, measured = modelfit.isf_steps(time, np.sin(phase), kicks, period)
    assert measured == pytest.approx(period, rel=1e-4)
    assert steps == pytest.approx(step_true, abs=2e-4)
    assert phases[0] == pytest.approx(2 * math.pi * ((kicks[0] / period) % 1), abs=1e-3)


def test_isf_steps_sign_of_a_late_ring():
    period = 312.5e-12
    kicks = 4e-9 + np.arange(6) * 3.1 * period
    time = np.linspace(0, kicks[-1] + 4 * period, 100001)
    phase = 2 * math.pi * time / period - 0.05 * (time >= kicks[2])
    _, steps, _ = modelfit.isf_steps(time, np.sin(phase), kicks, period)
    assert steps[2] == pytest.approx(-0.05, abs=1e-3)
    assert abs(steps[1]) < 1e-3


def test_isf_steps_fails_on_a_dead_ring():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(FitError, match="did not run"):
        modelfit.isf_steps(time, np.full_like(time, 0.1), [5e-9], 312.5e-12)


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
