# ------------------------------------------------------------------------------------------------
# test_stepmodel.py: the loop bench's step comparison
# ------------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import stepmodel  # noqa: E402
from model.params import Params  # noqa: E402
from model.plant import Plant  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
TRING = 1 / 3.2e9
TREF = 32 * TRING


def edge_lists(phase_deg):
    """REF edges and ring crossings with the ring's crossing phase_deg[k] after REF edge k."""
    cycles = len(phase_deg)
    ring = np.arange(32 * cycles + 64) * TRING
    ref = np.array([(32 * k + 20) * TRING - p / 360.0 * TRING for k, p in enumerate(phase_deg)])
    return ref, ring


# ---- relative and response_deg
def test_relative_known_answer():
    phase = [3.0, 2.0, -8.0] + [2.0 - 10.0 * 0.8 ** k for k in range(1, 16)]
    step, response = stepmodel.relative(phase, step_index=2)
    assert step == pytest.approx(-10.0)
    assert len(response) == 15
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)])


def test_response_from_edges():
    phase = [0.0, -10.0] + [-10.0 * 0.8 ** k for k in range(1, 16)]
    step, response = stepmodel.response_deg(*edge_lists(phase))
    assert step == pytest.approx(-10.0, abs=1e-6)
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)], abs=1e-6)


def test_response_sign_follows_the_ring():
    # a ring that comes early reads negative, a late one positive
    early = [0.0, -10.0] + [-5.0] * 15
    late = [0.0, 10.0] + [5.0] * 15
    _, down = stepmodel.response_deg(*edge_lists(early))
    _, up = stepmodel.response_deg(*edge_lists(late))
    assert down == pytest.approx([-5.0] * 15, abs=1e-6)
    assert up == pytest.approx([5.0] * 15, abs=1e-6)


def test_response_across_the_wrap():
    phase = [178.0, -172.0] + [-170.0 + k for k in range(15)]
    step, response = stepmodel.response_deg(*edge_lists(phase))
    assert step == pytest.approx(10.0, abs=1e-6)
    assert response[0] == pytest.approx(12.0, abs=1e-6)


def test_too_few_edges_fail():
    ref, ring = edge_lists([0.0] * 16)
    with pytest.raises(ValueError):
        stepmodel.response_deg(ref, ring)
    with pytest.raises(ValueError):
        stepmodel.relative([0.0] * 17, step_index=0)


def test_garbled_edges_fail():
    ref, ring = edge_lists([0.0] * 17)
    with pytest.raises(ValueError):
        stepmodel.response_deg(ref, ring[::-1])
    ref[4] = math.nan
    with pytest.raises(ValueError):
        stepmodel.response_deg(ref, ring)
    # a REF edge past the ring's last crossing has no phase
    ref, ring = edge_lists([0.0] * 17)
    with pytest.raises(ValueError):
        stepmodel.response_deg(ref, ring[:len(ring) // 2])


# ---- step_err_pct
def test_step_err_known_answer():
    transistors = np.array([-8.0, -6.0, -4.0, -2.0])
    assert stepmodel.step_err_pct(1.1 * transistors, transistors) == pytest.approx(10.0)
    assert stepmodel.step_err_pct(transistors, transistors) == pytest.approx(0.0)


def test_step_err_both_orders():
    small = np.array([-4.0, -3.0, -2.0, -1.0])
    large = 2 * small
    assert stepmodel.step_err_pct(large, small) == pytest.approx(100.0)
    assert stepmodel.step_err_pct(small, large) == pytest.approx(50.0)


def test_step_err_sign():
    transistors = np.array([-8.0, -6.0, -4.0])
    assert stepmodel.step_err_pct(-transistors, transistors) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistors", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_step_err_bad_input(model, transistors):
    with pytest.raises(ValueError):
        stepmodel.step_err_pct(model, transistors)


# ---- the integral path's modulator
def test_modulate_carries_the_fraction():
    acc = (30 << 14) + (1 << 12)          # code 30 and a quarter
    sd, codes = 0, []
    for _ in range(8):
        code, sd = stepmodel.modulate(acc, sd)
        codes.append(code)
    assert codes == [30, 30, 30, 31] * 2


def test_modulate_saturates():
    assert stepmodel.modulate((63 << 14) + (1 << 13), 1 << 13)[0] == 63


# ---- the model's step
@pytest.fixture(scope="module")
def lock_point():
    params = Params.load(CASE)
    plant = Plant(params, 32, seed=1, noise=False)
    band = 11
    f = [plant.f_free(band, c) for c in range(64)]
    code = next(k for k in range(63) if f[k] <= 3.2e9 <= f[k + 1])
    return params, band, code + (3.2e9 - f[code]) / (f[code + 1] - f[code])


def lock_state(lock_point, held_v=0.0, f_offset_hz=0.0, phase_deg=0.0):
    params, band, code = lock_point
    plant = Plant(params, 32, seed=1, noise=False)
    low = int(code)
    dac = plant.dac_i[low] + (code - low) * (plant.dac_i[low + 1] - plant.dac_i[low])
    state = stepmodel.State(phase_deg=phase_deg, held_v=held_v, acc=int(round(code * (1 << 14))), sd=0,
                            code=low, dac_a=dac, f_hz=3.2e9 + f_offset_hz)
    return params, band, state


def model_step(lock_point, step_s, **start):
    """The step response less the same run's drift with no step (the start is not the model's own
    equilibrium, which the kick and the offsets move)."""
    params, band, state = lock_state(lock_point, **start)
    base = stepmodel.relative(stepmodel.model_phases(params, state, 0.0, band=band)[1:])
    stepped = stepmodel.relative(stepmodel.model_phases(params, state, step_s, band=band)[1:])
    return stepped[0] - base[0], stepped[1] - base[1]


def test_model_step_late_reference(lock_point):
    step, response = model_step(lock_point, 10 / 360 * TRING)
    # the ring reads early against a late reference, and the loop pulls it back
    assert step == pytest.approx(-10.0, abs=0.5)
    assert -10.0 < response[0] < -5.0
    assert abs(response[-1]) < 0.3 * abs(response[0])


def test_model_step_is_odd(lock_point):
    _, late = model_step(lock_point, 10 / 360 * TRING)
    _, early = model_step(lock_point, -10 / 360 * TRING)
    assert early == pytest.approx(-late, rel=0.15, abs=0.2)


def test_model_step_at_the_third_edge(lock_point):
    params, band, state = lock_state(lock_point)
    base = stepmodel.model_phases(params, state, 0.0, band=band)
    stepped = stepmodel.model_phases(params, state, 10 / 360 * TRING, band=band)
    assert len(base) == stepmodel.SAMPLED + 1
    # the first reference edge and the first sampling edge see no step, the third edge does
    assert stepped[:2] == pytest.approx(base[:2], abs=1e-9)
    assert stepped[2] - base[2] == pytest.approx(-10.0, abs=0.5)


def test_model_start_phase_sign(lock_point):
    params, band, late = lock_state(lock_point, phase_deg=20.0)
    _, _, early = lock_state(lock_point, phase_deg=-20.0)
    assert stepmodel.model_phases(params, late, 0.0, band=band)[0] == pytest.approx(20.0, abs=0.05)
    assert stepmodel.model_phases(params, early, 0.0, band=band)[0] == pytest.approx(-20.0, abs=0.05)


def test_model_start_frequency_moves_the_phase(lock_point):
    # the same ring 0.5 MHz fast comes about 1.8 degrees earlier over the first cycle, where the
    # detector has not sampled yet
    params, band, state = lock_state(lock_point)
    _, _, fast = lock_state(lock_point, f_offset_hz=0.5e6)
    base = stepmodel.model_phases(params, state, 0.0, band=band)
    moved = stepmodel.model_phases(params, fast, 0.0, band=band)
    assert -2.2 < (moved[1] - moved[0]) - (base[1] - base[0]) < -1.4


def test_fitted_params_hold_the_preset(lock_point):
    values = lock_point[0].to_dict()
    points = ({"code": 28, "f": 3.19e9}, {"code": 29, "f": 3.21e9})
    params = stepmodel.fitted_params(values, "tt", 27.0, 100e6, points, 4.2e-6, 0.031)
    assert params.ring_codes == [28, 29] and params.ring_f_hz[5] == [3.19e9, 3.21e9]
    assert params.icell_a == 4.2e-6 and params.pden_residual_v == 0.031
    del values["kick_rad_per_c"]
    with pytest.raises(stepmodel.BenchError, match="kick_rad_per_c"):
        stepmodel.fitted_params(values, "tt", 27.0, 100e6, points, 4.2e-6, 0.0)


def test_the_step_is_the_loop_benchs():
    assert loop.STEP_DEG == stepmodel.STEP_DEG == 10.0
    assert loop.SAMPLED == stepmodel.SAMPLED == stepmodel.STEP_EDGE - 1 + stepmodel.CYCLES_AFTER
    assert loop.TRIM == stepmodel.TRIM
    assert loop.STEP["whole"]["tt"] <= 0.8 * 6.25e-12
