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
    step, response = agree.relative(phase, step_index=2)
    assert step == pytest.approx(-10.0)
    assert len(response) == 15
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)])


def test_response_from_edges():
    phase = [0.0, -10.0] + [-10.0 * 0.8 ** k for k in range(1, 16)]
    step, response = agree.response_deg(*edge_lists(phase))
    assert step == pytest.approx(-10.0, abs=1e-6)
    assert response == pytest.approx([-10.0 * 0.8 ** k for k in range(1, 16)], abs=1e-6)


def test_response_sign_follows_the_ring():
    # a ring that comes early reads negative, a late one positive
    early = [0.0, -10.0] + [-5.0] * 15
    late = [0.0, 10.0] + [5.0] * 15
    _, down = agree.response_deg(*edge_lists(early))
    _, up = agree.response_deg(*edge_lists(late))
    assert down == pytest.approx([-5.0] * 15, abs=1e-6)
    assert up == pytest.approx([5.0] * 15, abs=1e-6)


def test_response_across_the_wrap():
    phase = [178.0, -172.0] + [-170.0 + k for k in range(15)]
    step, response = agree.response_deg(*edge_lists(phase))
    assert step == pytest.approx(10.0, abs=1e-6)
    assert response[0] == pytest.approx(12.0, abs=1e-6)


def test_too_few_edges_fail():
    ref, ring = edge_lists([0.0] * 16)
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring)
    with pytest.raises(ValueError):
        agree.relative([0.0] * 17, step_index=0)


def test_garbled_edges_fail():
    ref, ring = edge_lists([0.0] * 17)
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring[::-1])
    ref[4] = math.nan
    with pytest.raises(ValueError):
        agree.response_deg(ref, ring)
    # a REF edge past the ring's last crossing has no phase
    ref, ring = edge_lists([0.0] * 17)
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


def lock_state(lock_point, held_v=0.0, f_offset_hz=0.0, phase_deg=0.0):
    params, band, code = lock_point
    start = int(round(code * (1 << 14)))
    acc, sd, codes = agree.replay(start, [1])
    plant = Plant(params, 32, seed=1, noise=False)
    low = int(code)
    dac = plant.dac_i[low] + (code - low) * (plant.dac_i[low + 1] - plant.dac_i[low])
    state = agree.State(phase_deg=phase_deg, held_v=held_v, acc=acc, sd=sd, code=codes[-1], dac_a=dac,
                        f_hz=3.2e9 + f_offset_hz)
    state.f_offset_hz = state.f_hz - agree.model_f(params, state, band)
    return params, band, state


def model_step(lock_point, step_s, **start):
    """The step response less the same run's drift with no step (the start is not the model's own
    equilibrium, which the kick and the offsets move)."""
    params, band, state = lock_state(lock_point, **start)
    base = agree.relative(agree.model_phases(params, state, 0.0, band=band))
    stepped = agree.relative(agree.model_phases(params, state, step_s, band=band))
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


def test_model_start_holds_the_state_it_was_given(lock_point):
    # gmprop holding 80 mV with the ring at 3.2 GHz: the phase stays where it was put
    params, band, state = lock_state(lock_point, held_v=0.08, phase_deg=3.0)
    phases = agree.model_phases(params, state, 0.0, band=band)
    assert phases[0] == pytest.approx(3.0, abs=0.05)
    assert abs(phases[1] - phases[0]) < 0.7
    assert state.f_offset_hz != pytest.approx(0.0, abs=1e5)
    # the same ring 0.5 MHz fast comes about 1.8 degrees earlier a cycle
    params, band, fast = lock_state(lock_point, held_v=0.08, phase_deg=3.0, f_offset_hz=0.5e6)
    moved = agree.model_phases(params, fast, 0.0, band=band)
    assert -2.5 < (moved[1] - moved[0]) - (phases[1] - phases[0]) < -1.2


def test_model_start_phase_sign(lock_point):
    params, band, late = lock_state(lock_point, phase_deg=20.0)
    _, _, early = lock_state(lock_point, phase_deg=-20.0)
    assert agree.model_phases(params, late, 0.0, band=band)[0] == pytest.approx(20.0, abs=0.05)
    assert agree.model_phases(params, early, 0.0, band=band)[0] == pytest.approx(-20.0, abs=0.05)


def test_input_history_newest_first(lock_point):
    params = Params.from_dict({**lock_point[0].to_dict(), "gm_step_s": [0.0, 5e-9, 20e-9],
                               "gm_step": [0.0, 1.2, 1.0]})
    t = np.linspace(0, 100e-9, 1001)
    history = agree.input_history(params, t, 1e6 * t, 50e-9)
    dt = params.t_ref_s / 24
    assert len(history) == 48
    assert history[0] == pytest.approx(0.05)
    assert history[1] == pytest.approx(0.05 - 1e6 * dt)
    # before the run's start, its first value
    assert agree.input_history(params, t, 1e6 * t + 1.0, 5e-9)[-1] == pytest.approx(1.0)


def test_model_f_reads_the_history(lock_point):
    params = Params.from_dict({**lock_point[0].to_dict(), "gm_step_s": [0.0, 5e-9, 20e-9],
                               "gm_step": [0.0, 1.2, 1.0]})
    _, band, state = lock_state((params,) + lock_point[1:], held_v=0.08)
    settled = agree.model_f(params, state, band)
    taps = len(agree.input_history(params, [0.0, 1.0], [0.0, 0.0], 0.5))
    state.history = np.full(taps, 0.08)
    assert agree.model_f(params, state, band) == pytest.approx(settled, abs=1.0)
    # a held voltage that has only just arrived has not moved gmprop yet
    state.history = np.r_[np.full(3, 0.08), np.zeros(taps - 3)]
    assert abs(agree.model_f(params, state, band) - settled) > 1e5


# ---- the logic's replay
def test_replay_known_answer():
    start = (30 << 14) + (1 << 13)          # code 30 and a half
    acc, sd, codes = agree.replay(start, [1, 1, 0])
    assert codes == [30, 31, 30]
    assert acc == start + 1
    # the decisions' order matters
    assert agree.replay(start, [0, 1, 1])[0] == start + 1
    assert agree.replay(start, [0, 0, 0])[0] == start - 3


def test_replay_needs_a_decision():
    acc, sd, codes = agree.replay(100, [])
    assert (acc, sd, codes) == (100, 0, [])


def test_the_step_is_the_loop_benchs():
    # one shared run: the agree bench reads its step from the loop bench's constants
    assert agree.STEP_DEG == agree.loopbench.STEP_DEG == 10.0
    assert agree.SAMPLED == agree.loopbench.SAMPLED == agree.STEP_EDGE - 1 + agree.CYCLES_AFTER
    assert agree.loopbench.STEP["whole"]["tt"] <= 0.8 * 6.25e-12


# ---- the bench outside signoff
def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "agree.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
