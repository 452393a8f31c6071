# ------------------------------------------------------------------------------------------------
# test_agree.py: known answers of the agree bench's measures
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

import agree  # noqa: E402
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
    step, response = agree.relative(phase)
    assert step == pytest.approx(-10.0)
    assert len(response) == 15
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)])


def test_response_from_edges():
    phase = [1.0, 0.0, -10.0] + [-10.0 * 0.8 ** k for k in range(1, 16)]
    step, response = agree.response_deg(*edge_lists(phase))
    assert step == pytest.approx(-10.0, abs=1e-6)
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)], abs=1e-6)


def test_response_sign_follows_the_ring():
    # a ring that comes early reads negative, a late one positive
    early = [0.0, 0.0, -10.0] + [-5.0] * 15
    late = [0.0, 0.0, 10.0] + [5.0] * 15
    _, down = agree.response_deg(*edge_lists(early))
    _, up = agree.response_deg(*edge_lists(late))
    assert down == pytest.approx([-5.0] * 15, abs=1e-6)
    assert up == pytest.approx([5.0] * 15, abs=1e-6)


def test_response_across_the_wrap():
    phase = [175.0, 178.0, -172.0] + [-170.0 + k for k in range(15)]
    step, response = agree.response_deg(*edge_lists(phase))
    assert step == pytest.approx(10.0, abs=1e-6)
    assert response[0] == pytest.approx(12.0, abs=1e-6)


def test_too_few_edges_fail():
    ref, ring = edge_lists([0.0] * 17)
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring)
    with pytest.raises(ValueError):
        agree.relative([0.0] * 18, step_index=0)


def test_garbled_edges_fail():
    ref, ring = edge_lists([0.0] * 18)
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring[::-1])
    ref[4] = math.nan
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring)
    # a REF edge past the ring's last crossing has no phase
    ref, ring = edge_lists([0.0] * 18)
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring[:len(ring) // 2])


# ---- step_err_pct
def test_step_err_known_answer():
    transistors = np.array([-8.0, -6.0, -4.0, -2.0])
    assert agree.step_err_pct(1.1 * transistors, transistors) == pytest.approx(10.0)
    assert agree.step_err_pct(transistors, transistors) == pytest.approx(0.0)


def test_step_err_both_orders():
    small = np.array([-4.0, -3.0, -2.0, -1.0])
    large = 2 * small
    assert agree.step_err_pct(large, small) == pytest.approx(100.0)
    assert agree.step_err_pct(small, large) == pytest.approx(50.0)


def test_step_err_sign():
    transistors = np.array([-8.0, -6.0, -4.0])
    assert agree.step_err_pct(-transistors, transistors) == pytest.approx(200.0)


@pytest.mark.parametrize("model, transistors", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    ([[1.0, 2.0]], [[1.0, 2.0]]),
])
def test_step_err_bad_input(model, transistors):
    with pytest.raises(ValueError):
        agree.step_err_pct(model, transistors)


# ---- the integral path's modulator
def test_modulate_carries_the_fraction():
    acc = (30 << 14) + (1 << 12)          # code 30 and a quarter
    sd, codes = 0, []
    for _ in range(8):
        code, sd = agree.modulate(acc, sd)
        codes.append(code)
    assert codes == [30, 30, 30, 31] * 2


def test_modulate_saturates():
    assert agree.modulate((63 << 14) + (1 << 13), 1 << 13)[0] == 63


# ---- the model's step
@pytest.fixture(scope="module")
def lock_point():
    params = Params.load(CASE)
    plant = Plant(params, 32, seed=1, noise=False)
    band = 11
    f = [plant.f_free(band, c) for c in range(64)]
    code = next(k for k in range(63) if f[k] <= 3.2e9 <= f[k + 1])
    return params, band, code + (3.2e9 - f[code]) / (f[code + 1] - f[code])


def model_step(lock_point, step_s):
    """The step response less the same run's drift with no step (the start is not the model's own
    equilibrium, which the kick and the offsets move)."""
    params, band, code = lock_point
    start = int(round(code * (1 << 14)))
    base = agree.relative(agree.model_phases(params, start, code, 0.0, 0.0, band=band))
    stepped = agree.relative(agree.model_phases(params, start, code, 0.0, step_s, band=band))
    return stepped[0] - base[0], stepped[1] - base[1]


def test_model_step_late_reference(lock_point):
    step, response = model_step(lock_point, 10 / 360 * TRING)
    # the ring reads early against a late reference, and the loop pulls it back
    assert step == pytest.approx(-10.0, abs=0.5)
    assert -10.0 < response[0] < -5.0
    assert (np.diff(response) > 0).all()
    assert abs(response[-1]) < 0.3 * abs(response[0])


def test_model_step_is_odd(lock_point):
    _, late = model_step(lock_point, 10 / 360 * TRING)
    _, early = model_step(lock_point, -10 / 360 * TRING)
    assert early == pytest.approx(-late, rel=0.15, abs=0.2)


# ---- the bench outside signoff
def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "agree.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
