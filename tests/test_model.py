# ------------------------------------------------------------------------------------------------
# test_model.py: known answers of the loop model
# ------------------------------------------------------------------------------------------------
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lockgear, rows  # noqa: E402
from model.logic import CODE_LSB, FRAC_W, Observation, Sequencer, trim_of_difference  # noqa: E402
from model.params import RATES as RATES_ALL, Params, ParamsError  # noqa: E402
from model.plant import SUBSTEPS, Controls, Plant, ctrl_lag  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"


@pytest.fixture(scope="module")
def params():
    return Params.load(CASE)


def quiet(params, n=32, **faults):
    plant = Plant(params, n, seed=1, noise=False, startup_us=0.0, **faults)
    return plant


# ------------------------------------------------------------------------------------------------
# params file
# ------------------------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no file"):
        Params.load(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ParamsError, match="not valid JSON"):
        Params.load(path)


def test_unknown_and_missing_fields_fail(tmp_path):
    data = json.loads(CASE.read_text())
    data["kpd_extra"] = 1.0
    path = tmp_path / "extra.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="unknown field"):
        Params.load(path)
    del data["kpd_extra"]
    del data["leak_tau_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="missing field"):
        Params.load(path)


def test_short_ring_table_fails(tmp_path):
    data = json.loads(CASE.read_text())
    data["ring_f_hz"] = data["ring_f_hz"][:63]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="64 bands"):
        Params.load(path)


def test_command_line_fails_on_bad_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model", str(tmp_path / "absent.json")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no file" in result.stderr


def test_wrong_rate_fails(params):
    with pytest.raises(ValueError, match="rate"):
        Plant(params, 30)
    with pytest.raises(TypeError, match="unknown fault"):
        Plant(params, 32, nokit=True)


def test_round_trip(params, tmp_path):
    path = tmp_path / "copy.json"
    params.save(path)
    assert Params.load(path) == params


# ------------------------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------------------------
def test_detector_decays_over_a_cycle(params):
    plant = quiet(params)
    controls = Controls(band=11, cells=37, pden=True)
    plant.step(controls)
    plant.theta = float(round(plant.theta))
    plant.held = 0.1
    plant.step(controls)
    # ring on the window centre: no step, only the leak's decay
    assert plant.held == pytest.approx(0.1 * math.exp(-10 / 4.65), rel=1e-3)

    plant.theta = round(plant.theta) - 0.25
    plant.held = 0.0
    cycle = plant.step(controls)
    # a quarter period late: the S-curve's peak, positive
    assert cycle.phase_err_rad == pytest.approx(math.pi / 2, rel=1e-3)
    assert plant.held == pytest.approx(max(params.step_v), rel=1e-3)
    assert cycle.dec == 1


def test_ring_phase_over_a_cycle(params):
    plant = quiet(params)
    plant.step(Controls(band=11, cells=37))
    start = plant.theta
    cycle = plant.step(Controls(band=11, cells=37))
    f = plant.f_free(11, 37)
    assert plant.theta - start == pytest.approx(f * params.t_ref_s, rel=1e-7)
    assert cycle.f_ring_hz == pytest.approx(f, rel=1e-7)
    assert abs(f - 3.2e9) < 10e6


def test_div_edges_every_n_ring_periods(params):
    for n, band in ((32, 11), (16, 44)):
        plant = quiet(params, n)
        f = plant.f_free(band, 32)
        edges = []
        for k in range(60):
            cycle = plant.step(Controls(band=band, cells=32))
            edges.extend(cycle.div_edges + k * params.t_ref_s)
        spacing = np.diff(edges)
        assert spacing.mean() == pytest.approx(n / f, rel=1e-9)
        assert spacing.std() < 1e-15


def test_sigma_delta_mean():
    logic = Sequencer(32, 1e-8, 1.2e-9, 2.3e-9)
    logic.acc = (20 << FRAC_W) + CODE_LSB * 3 // 8
    cells = [logic.modulate() for _ in range(800)]
    assert np.mean(cells) == pytest.approx(20.375, abs=1e-3)
    assert set(cells) == {20, 21}


def test_rc_step(params):
    plant = quiet(params)
    plant.step(Controls(band=11, cells=20, rcbyp=True))
    low = plant.dac_i[20]
    high = plant.dac_i[40]
    cycles = 20
    for _ in range(cycles):
        cycle = plant.step(Controls(band=11, cells=40, rcbyp=False))
    tau = 1 / (2 * math.pi * params.rc_pole_hz)
    expected = high + (low - high) * math.exp(-cycles * params.t_ref_s / tau)
    assert plant.dac_node == pytest.approx(expected, rel=1e-6)
    assert (plant.dac_node - low) / (high - low) == pytest.approx(1 - math.exp(-cycles * 1e-8 / tau), rel=1e-6)


def test_rc_bypass_settles_in_a_cycle(params):
    plant = quiet(params)
    plant.step(Controls(band=11, cells=20, rcbyp=True))
    plant.step(Controls(band=11, cells=40, rcbyp=True))
    assert plant.dac_node == pytest.approx(plant.dac_i[40])


def test_dead_ring_gives_no_div(params):
    plant = Plant(params, 32, seed=1, ring_dead=True)
    assert all(len(plant.step(Controls(band=11, cells=32)).div_edges) == 0 for _ in range(200))


def test_trim_table():
    # beta 0.185 at TRIM 7 for d = 10.9 counts: 0.185 x 6144 Icell / (2 pi 32 Kpd Gm7)
    assert [trim_of_difference(d) for d in (3, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 19, 21, 30)] == \
        [15, 15, 13, 12, 10, 9, 8, 7, 6, 5, 4, 4, 3, 2, 1, 0, 0]


def test_trim_nominal_from_the_loop(params):
    kpd = params.kpd_v_per_rad()
    nominal = 0.185 * 6144 * params.icell_a / (2 * math.pi * 32 * kpd * params.gm_a_per_v[7])
    assert nominal == pytest.approx(10.9, abs=0.1)
    assert trim_of_difference(round(nominal)) == 7
    # beta at the typical part's difference and its TRIM, every rate
    for n in (16, 24, 32):
        plant = Plant(params, n, noise=False)
        band = rows.nearest_band(plant, n)
        difference = 128 * (plant.f_free(band, 56) - plant.f_free(band, 8)) / (n * params.f_ref_hz)
        trim = trim_of_difference(round(difference))
        kring = (plant.f_free(band, 33) - plant.f_free(band, 31)) / (plant.dac_i[33] - plant.dac_i[31])
        beta = kpd * plant.window_gain(n) * params.gm_a_per_v[trim] * kring * 2 * math.pi * params.t_ref_s
        assert 0.15 < beta < 0.23


# ------------------------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------------------------
def linear_bandwidth_mhz(beta):
    """-3 dB point of H(z) = beta z^-1 / (1 - (1 - beta) z^-1) at 100 MHz."""
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    return math.acos(cosine) / (2 * math.pi) * 100


def beta_of(params, plant, band, trim):
    current = plant.dac_i[32]
    kring = (plant.f_at_current(band, current + 1e-7) - plant.f_at_current(band, current - 1e-7)) / 2e-7
    return params.kpd_v_per_rad() * params.gm_a_per_v[trim] * kring * 2 * math.pi * params.t_ref_s


def proportional_response(params, trim, f_mod_mhz, gain=1.0):
    plant = quiet(params)
    plant.params = params
    cells, band = 37, 11
    controls = Controls(band=band, cells=cells, pden=True, rcbyp=True, trim=trim)
    for _ in range(300):
        plant.step(controls)
    period = 100 / f_mod_mhz
    cycles = int(round(40 * period))
    amplitude = 0.02
    omega = 2 * math.pi * plant.f_free(band, cells)
    out = np.empty(cycles)
    for k in range(cycles):
        controls.ref_shift_s = amplitude / omega * math.sin(2 * math.pi * k / period)
        cycle = plant.step(controls)
        out[k] = cycle.phase_err_rad + omega * controls.ref_shift_s
    k = np.arange(cycles)
    return 2 * abs(np.sum(out * np.exp(-2j * math.pi * k / period))) / (amplitude * cycles)


def test_linear_bandwidth_closed_form():
    assert linear_bandwidth_mhz(0.185) == pytest.approx(3.27, abs=0.05)


def without_ctrl_pole(params):
    return Params.from_dict({**params.to_dict(), "ctrl_pole_hz": 1e15})


def test_model_bandwidth_against_closed_form(params):
    # the closed form has no pole on CTRL
    params = without_ctrl_pole(params)
    plant = quiet(params)
    trim = 10
    beta = beta_of(params, plant, 11, trim)
    expected = linear_bandwidth_mhz(beta)
    gain = proportional_response(params, trim, expected)
    assert 20 * math.log10(gain) == pytest.approx(-3, abs=0.6)


def test_doubled_kpd_moves_bandwidth(params):
    doubled = Params.from_dict({**params.to_dict(), "step_v": [2 * v for v in params.step_v]})
    frequencies = (1.0, 2.0, 3.0, 4.0, 6.0, 9.0, 14.0)
    plain = [proportional_response(params, 10, f) for f in frequencies]
    fast = [proportional_response(doubled, 10, f) for f in frequencies]
    assert rows.bandwidth_mhz(20 * np.log10(fast), frequencies) > 1.6 * rows.bandwidth_mhz(20 * np.log10(plain), frequencies)


def test_worst_picks_in_both_orders():
    assert rows.worst([1.0, 3.0]) == 3.0
    assert rows.worst([3.0, 1.0]) == 3.0
    assert rows.worst([2.0, 5.0], min) == 2.0
    assert rows.worst([5.0, 2.0], min) == 2.0
    with pytest.raises(ValueError):
        rows.worst([])


def test_bandwidth_crossing_in_both_orders():
    frequencies = (1.0, 2.0, 4.0)
    assert rows.bandwidth_mhz([0.0, -2.0, -4.0], frequencies) == pytest.approx(2.828, abs=0.01)
    assert math.isnan(rows.bandwidth_mhz([-4.0, -2.0, 0.0], frequencies))


def test_cold_start_locks_on_the_right_harmonic(params):
    from model.loop import cold_start
    result = cold_start(params, 32, 1)
    assert result.lock_us < 20
    assert result.harmonic_off == 0


def test_window_gain_scales_with_the_ring_period(params):
    slow = Plant(params, 16, noise=False)
    fast = Plant(params, 32, noise=False)
    assert fast.window_gain(32) == pytest.approx(1.0)
    # 280 ps at 1.6 GHz and 140 ps at 3.2 GHz are the same share of Tring
    assert slow.window_gain(16) == pytest.approx(2.0, rel=1e-6)


def test_sel_reloads_the_modulus_at_the_terminal_count(params):
    plant = quiet(params, 32)
    f = plant.f_free(11, 37)
    edges, moduli = [], []
    for k in range(40):
        sel = 4 if k < 20 else 0
        cycle = plant.step(Controls(band=11, cells=37, sel=sel))
        edges.extend(cycle.div_edges + k * params.t_ref_s)
        moduli.extend(cycle.div_moduli)
        if k == 19:
            before = len(edges)
            assert plant.modulus == 32
    spacing = np.round(np.diff(edges) * f).astype(int)
    # the count in flight at the write finishes at 32, every later count is 16
    changed = spacing.tolist().index(16)
    assert set(spacing[:changed]) == {32}
    assert set(spacing[changed:]) == {16}
    assert before - 1 <= changed <= before
    assert plant.modulus == 16
    assert moduli[changed] == 16 and moduli[changed - 1] == 32
    with pytest.raises(ValueError, match="SEL"):
        plant.step(Controls(band=11, cells=37, sel=8))


def test_lock_frequency_takes_out_the_kick(params):
    from model.loop import lock_frequency
    plant = quiet(params, 32)
    kick_hz = params.kick_c * params.kick_rad_per_c / (2 * math.pi * params.t_ref_s)
    assert kick_hz == pytest.approx(155.2e3, rel=1e-3)
    assert lock_frequency(plant, 11, 11) == pytest.approx(3.2e9 - kick_hz, abs=1.0)
    # a kick that delays the ring asks for a faster accumulator
    delayed = Params.from_dict({**params.to_dict(), "kick_rad_per_c": -params.kick_rad_per_c})
    assert lock_frequency(quiet(delayed, 32), 11, 11) == pytest.approx(3.2e9 + kick_hz, abs=1.0)
    # gmprop's offset leaves a steady current that the accumulator must cancel
    offset = Params.from_dict({**params.to_dict(), "gm_offset_v": 0.01})
    shifted = lock_frequency(quiet(offset, 32), 11, 11) - lock_frequency(plant, 11, 11)
    kring = plant.kring_hz_per_a(11, 32)
    mean = params.leak_tau_s / params.t_ref_s * (1 - math.exp(-params.t_ref_s / params.leak_tau_s))
    assert shifted == pytest.approx(-kring * params.gm_a_per_v[11] * 0.01 * mean, rel=1e-6)


def test_cold_start_hands_over_near_the_lock_value(params):
    from model.loop import cold_start
    result = cold_start(params, 28, 5)
    assert abs(result.handover_err_hz) < 0.25e6
    assert any(name == "handover word" for _, name, _ in result.events)


def test_hold_is_judged_by_slips(params):
    state = rows.locked(params, 32, 33)
    assert state is not None
    # gmprop's measured curve at 3.2 GHz: held to about 3.2 MHz either way
    assert rows.holds(params, state, 3.0e6)
    assert rows.holds(params, state, -3.0e6)
    # just past the hold range: slipping now and then, so the loop is not held
    assert not rows.holds(params, state, 3.5e6)
    assert not rows.holds(params, state, -3.5e6)


def test_cycle_frequency_carries_the_kick(params):
    kick_hz = params.kick_c * params.kick_rad_per_c / (2 * math.pi * params.t_ref_s)
    for sign in (1, -1):
        kicked = Params.from_dict({**params.to_dict(), "kick_rad_per_c": sign * params.kick_rad_per_c})
        plant = quiet(kicked)
        plant.step(Controls(band=11, cells=37, pden=True))
        plant.theta = float(round(plant.theta))
        plant.held = 0.0
        plant.ctrl_i = math.nan
        cycle = plant.step(Controls(band=11, cells=37, pden=True))
        assert cycle.f_ring_hz - plant.f_free(11, 37) == pytest.approx(sign * kick_hz, rel=0.05)


def test_hold_with_a_large_kick(params):
    # a kick of 84 mrad a window, which the accumulator cancels in lock, is no slip
    kicked = Params.from_dict({**params.to_dict(), "kick_c": 4.92e-15, "kick_rad_per_c": -1.71e13})
    state = rows.locked(kicked, 32, 33)
    assert state is not None
    assert rows.holds(kicked, state, 0.0)
    assert rows.holds(kicked, state, 1.0e6)
    assert not rows.holds(kicked, state, 10e6)


# ------------------------------------------------------------------------------------------------
# temperature slide
# ------------------------------------------------------------------------------------------------
def test_drift_ramp_legs_and_ends(params):
    ramp = rows.drift_ramp(params, (-40.0, 125.0), 12.0)
    span_c = (params.temp_c + 40) + 165 + (125 - params.temp_c)
    assert len(ramp) == pytest.approx(span_c / 12.0 * 1e-3 * params.f_ref_hz, abs=3)
    assert ramp[0] == pytest.approx(1.0)
    assert ramp[-1] == pytest.approx(1.0)
    assert ramp.min() == pytest.approx(min(params.drift_cold_ratio, params.drift_hot_ratio))
    assert ramp.max() == pytest.approx(max(params.drift_cold_ratio, params.drift_hot_ratio))

    # cold end reached before the hot end
    assert abs(ramp[np.argmin(np.abs(ramp - params.drift_cold_ratio))] - params.drift_cold_ratio) < 1e-9
    assert np.argmin(np.abs(ramp - params.drift_cold_ratio)) < np.argmin(np.abs(ramp - params.drift_hot_ratio))

    # twice the rate, half the cycles
    assert len(rows.drift_ramp(params, (-40.0, 125.0), 24.0)) == pytest.approx(len(ramp) / 2, abs=3)


def test_drift_ramp_rejects_bad_input(params):
    with pytest.raises(ValueError):
        rows.drift_ramp(params, (30.0, 60.0), 12.0)
    with pytest.raises(ValueError):
        rows.drift_ramp(params, (-40.0, 125.0), 0.0)


def test_slow_slide_holds_lock(params):
    ok, low, high = rows.drift_lock(params, 1, span=(22.0, 32.0), rate_c_per_ms=12.0)
    assert ok == 1

    # the accumulator follows the ring: the codes that the DAC table gives at both ends
    plant = Plant(params, 32, noise=False)
    band = rows.nearest_band(plant, 32)
    free = np.asarray([plant.f_free(band, code) for code in range(64)])
    ratio = np.interp([22.0, 32.0], [-40.0, params.temp_c, 125.0],
                      [params.drift_cold_ratio, 1.0, params.drift_hot_ratio])
    need = np.interp(32 * params.f_ref_hz / ratio, free, np.arange(64))
    assert 0.5 < (high - low) / abs(need[0] - need[1]) < 2.0


def test_fast_slide_drops_lock(params):
    ok, _, _ = rows.drift_lock(params, 1, span=(-13.0, 67.0), rate_c_per_ms=400.0)
    assert ok == 0


def python_slide(plant, logic, controls, ratios):
    low = high = logic.acc
    held = True
    for ratio in ratios:
        plant.drift = ratio
        cycle = plant.step(controls)
        controls = logic.step(Observation(cycle.div_edges, cycle.dec))
        low = min(low, logic.acc)
        high = max(high, logic.acc)
        held = held and logic.lock
    return low, high, held


def equal(first, second):
    """Exactly equal, type and all, through lists, tuples and dicts; NaN equals NaN."""
    if isinstance(first, np.ndarray) or isinstance(second, np.ndarray):
        return (isinstance(first, np.ndarray) and isinstance(second, np.ndarray) and first.shape == second.shape
                and np.array_equal(first, second, equal_nan=first.dtype.kind == "f"))
    if isinstance(first, (list, tuple)):
        return (type(first) is type(second) and len(first) == len(second)
                and all(equal(a, b) for a, b in zip(first, second)))
    if isinstance(first, dict):
        return (type(second) is dict and first.keys() == second.keys()
                and all(equal(first[key], second[key]) for key in first))
    if isinstance(first, float) and math.isnan(first):
        return isinstance(second, float) and math.isnan(second)
    return type(first) is type(second) and first == second


def same_state(first, second):
    """Names of the attributes that differ; the generator's buffered draws are compared apart."""
    return [name for name, value in vars(first).items()
            if name not in ("rng", "normals", "drawn", "edges") and not equal(value, vars(second)[name])]


def test_compiled_slide_matches_python(params):
    # 4000 edges held in lock; 8000 too fast to hold, lost and taken up again on the Python path
    for span, rate, held in (((26.0, 28.0), 100.0, 1), ((-13.0, 67.0), 2000.0, 0)):
        expected = rows.drift_lock(params, 1, span, rate, compiled=False)
        assert expected[0] == held
        assert rows.drift_lock(params, 1, span, rate) == expected


def test_lock_gear_kernel_leaves_the_python_state(params):
    # a delayed CTRL and a gmprop step over many substeps, so that every path of the ring is used
    moved = Params.from_dict({**params.to_dict(), "ctrl_delay_s": 1.5e-9,
                              "gm_step_s": [0.0, 2e-9, 5e-9, 20e-9], "gm_step": [0.0, 0.5, 1.1, 1.0]})
    state = rows.locked(moved, 32, 1)
    assert state is not None
    ratios = rows.drift_ramp(moved, (26.0, 28.0), 100.0).tolist()
    plant, logic, controls = copy.deepcopy(state)
    expected = python_slide(plant, logic, controls, ratios)
    fast_plant, fast_logic, _ = copy.deepcopy(state)
    assert lockgear.ready(fast_plant, fast_logic)
    taken, low, high, held = lockgear.run(fast_plant, fast_logic, np.asarray(ratios), 0, fast_logic.acc,
                                          fast_logic.acc, True)
    assert taken == len(ratios)
    assert (low, high, held) == expected
    assert same_state(plant, fast_plant) == []
    assert same_state(logic, fast_logic) == []
    assert fast_plant.normals_next(20) == plant.normals_next(20)


def test_compiled_slide_leaves_python_no_edge_in_lock(params, monkeypatch):
    state = rows.locked(params, 32, 1)
    monkeypatch.setattr(rows, "locked", lambda *args: state)
    steps = []
    step = Plant.step
    monkeypatch.setattr(Plant, "step", lambda plant, controls: steps.append(1) or step(plant, controls))
    ok, low, high = rows.drift_lock(params, 1, span=(22.0, 32.0), rate_c_per_ms=12.0)
    assert ok == 1 and low < high
    assert steps == []


def test_lock_gear_kernel_refuses_acquisition(params):
    plant = quiet(params)
    logic = Sequencer(32, params.t_ref_s, params.mid_delay_s, params.late_delay_s)
    plant.step(logic.controls())
    assert not lockgear.ready(plant, logic)


# ------------------------------------------------------------------------------------------------
# CTRL's pole
# ------------------------------------------------------------------------------------------------
def code_step_cycles(params, low=30, high=40, after=3):
    """Mean ring frequency of the cycles after a DAC step from low to high cells, RC bypassed and
    PDEN low, and the settled frequency at high."""
    plant = quiet(params)
    controls = Controls(band=11, cells=low, pden=False, rcbyp=True, trim=7)
    for _ in range(5):
        plant.step(controls)
    controls.cells = high
    cycles = [plant.step(controls).f_ring_hz for _ in range(after)]
    for _ in range(20):
        settled = plant.step(controls).f_ring_hz
    return np.array(cycles), settled, plant.f_free(11, low)


def step_lag(params, low, high):
    cycles, settled, before = code_step_cycles(params, low, high)
    return (settled - cycles[0]) / (settled - before), (settled - cycles[-1]) / (settled - before)


@pytest.mark.parametrize("scale", [0.5, 1.0, 4.0])
def test_ctrl_pole_delays_a_current_step(params, scale):
    pole = params.ctrl_pole_hz * scale
    moved = Params.from_dict({**params.to_dict(), "ctrl_pole_hz": pole})
    tau = 1 / (2 * math.pi * pole)
    t_ref = params.t_ref_s
    # the first cycle's mean lags the step by tau (1 - exp(-Tref / tau)) / Tref of its size
    expected = tau * (1 - math.exp(-t_ref / tau)) / t_ref
    third_expected = tau * (math.exp(-2 * t_ref / tau) - math.exp(-3 * t_ref / tau)) / t_ref
    for low, high in ((30, 40), (40, 30)):
        first, third = step_lag(moved, low, high)
        assert first == pytest.approx(expected, rel=0.03)
        assert third == pytest.approx(third_expected, rel=0.05, abs=1e-4)


def test_ctrl_pole_lag_grows_with_tau(params):
    slow = Params.from_dict({**params.to_dict(), "ctrl_pole_hz": params.ctrl_pole_hz / 2})
    assert step_lag(slow, 30, 40)[0] > 1.4 * step_lag(params, 30, 40)[0]


def test_ctrl_pole_missing_fails(params):
    data = params.to_dict()
    del data["ctrl_pole_hz"]
    with pytest.raises(ParamsError, match="ctrl_pole_hz"):
        Params.from_dict(data)
    with pytest.raises(ParamsError, match="ctrl_pole_hz"):
        Params.from_dict({**params.to_dict(), "ctrl_pole_hz": 0.0})


# ------------------------------------------------------------------------------------------------
# CTRL's delay
# ------------------------------------------------------------------------------------------------
def delayed(params, delay_s):
    return Params.from_dict({**params.to_dict(), "ctrl_delay_s": delay_s})


def test_zero_ctrl_delay_keeps_the_plant(params):
    # the undelayed plant's answer on this case, to the last bit
    from model.loop import cold_start
    assert params.ctrl_delay_s == 0
    result = cold_start(params, 24, 3)
    assert result.lock_us == 16.23
    assert result.code == float.fromhex("0x1.00e54p+5")
    plant, logic, controls = rows.locked(params, 32, 7)
    rows.run(plant, logic, controls, 2000)
    assert logic.acc == 605691
    assert plant.theta == float.fromhex("0x1.cf63009582182p+16")
    assert plant.ctrl_i == float.fromhex("0x1.425ea89f9a5abp-13")


def test_ctrl_lag_in_substeps():
    dt = 1e-8 / SUBSTEPS
    assert ctrl_lag(0.0, dt) == (0, 0.0)
    assert ctrl_lag(dt, dt) == (1, 0.0)
    assert ctrl_lag(1e-8, dt) == (SUBSTEPS, 0.0)
    whole, fraction = ctrl_lag(1.5e-9, dt)
    assert whole == 3 and fraction == pytest.approx(0.6, abs=1e-9)


def test_ctrl_delay_of_a_cycle_shifts_the_step_by_a_cycle(params):
    def trace(params):
        plant = quiet(params)
        controls = Controls(band=11, cells=30, pden=False, rcbyp=True, trim=7)
        means = []
        for k in range(12):
            controls.cells = 30 if k < 5 else 40
            means.append(plant.step(controls).f_ring_hz)
        return np.array(means)

    plain = trace(params)
    late = trace(delayed(params, params.t_ref_s))
    # every cycle's mean a cycle later, the step's jump included
    assert plain[5] - plain[4] > 10e6
    assert late[1:] == pytest.approx(plain[:-1], rel=1e-12)
    assert abs(late[5] - plain[4]) < 1e3


@pytest.mark.parametrize("substeps", [1, 6, 3.6])
def test_ctrl_delay_adds_dead_time_to_a_current_step(params, substeps):
    t_ref = params.t_ref_s
    delay = substeps * t_ref / SUBSTEPS
    tau = 1 / (2 * math.pi * params.ctrl_pole_hz)
    # the first cycle misses the whole step for the delay, then the pole's share
    first = (delay + tau * (1 - math.exp(-(t_ref - delay) / tau))) / t_ref
    third = tau * (math.exp(-(2 * t_ref - delay) / tau) - math.exp(-(3 * t_ref - delay) / tau)) / t_ref
    for low, high in ((30, 40), (40, 30)):
        lag = step_lag(delayed(params, delay), low, high)
        assert lag[0] == pytest.approx(first, rel=0.03)
        assert lag[1] == pytest.approx(third, rel=0.05, abs=1e-4)


def test_ctrl_delay_missing_or_bad_fails(params, tmp_path):
    data = params.to_dict()
    del data["ctrl_delay_s"]
    path = tmp_path / "without_delay.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="missing field.*ctrl_delay_s"):
        Params.load(path)
    for bad in (-1e-12, 2 * params.t_ref_s, float("nan"), "1.5e-9", None):
        with pytest.raises(ParamsError, match="ctrl_delay_s"):
            delayed(params, bad)


# ------------------------------------------------------------------------------------------------
# gmprop's step response
# ------------------------------------------------------------------------------------------------
def test_gm_kernel_sums_to_one():
    from model.plant import gm_kernel
    assert gm_kernel([0.0, 1e-12], [1.0, 1.0], 1e-9).tolist() == [1.0]
    # a response that overshoots twice its settled value still settles to the DC gain
    weights = gm_kernel([0.0, 5e-9, 20e-9, 40e-9, 80e-9], [0.0, 0.2, 2.1, 0.6, 1.0], 0.4e-9)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert weights[:5].sum() < 0.1


def prop_cycles(params, cycles=3):
    plant = quiet(params)
    controls = Controls(band=11, cells=37, pden=False, rcbyp=True, trim=7)
    return [plant.step(controls).prop_a for _ in range(cycles)]


def test_gm_delay_of_half_a_cycle(params):
    residual = Params.from_dict({**params.to_dict(), "pden_residual_v": 0.05})
    delayed = Params.from_dict({**residual.to_dict(), "gm_step_s": [0.0, 4.999e-9, 5e-9, 10e-9],
                                "gm_step": [0.0, 0.0, 1.0, 1.0]})
    instant = prop_cycles(residual)
    late = prop_cycles(delayed)
    # from a settled start the first half cycle still sees the residual undecayed
    tau = params.leak_tau_s
    first = (5e-9 + tau * (1 - math.exp(-5e-9 / tau))) / (tau * (1 - math.exp(-10e-9 / tau)))
    assert late[0] / instant[0] == pytest.approx(first, rel=0.03)
    # then each cycle's mean is the instant one's: the decay repeats every cycle
    assert late[1] == pytest.approx(instant[0], rel=2e-3)
    assert late[2] == pytest.approx(instant[0], rel=2e-3)
    # the opposite residual, the opposite sign
    negative = Params.from_dict({**delayed.to_dict(), "pden_residual_v": -0.05})
    assert prop_cycles(negative)[0] == pytest.approx(-late[0], rel=0.05)


def test_gm_step_must_settle(params):
    with pytest.raises(ParamsError, match="gm_step"):
        Params.from_dict({**params.to_dict(), "gm_step_s": [0.0, 1e-9], "gm_step": [0.0, 0.5]})
    with pytest.raises(ParamsError, match="gm_step_s"):
        Params.from_dict({**params.to_dict(), "gm_step_s": [1e-9, 2e-9], "gm_step": [0.0, 1.0]})


def test_gm_history_set_from_outside(params):
    residual = Params.from_dict({**params.to_dict(), "pden_residual_v": 0.05,
                                 "gm_step_s": [0.0, 4.999e-9, 5e-9, 10e-9], "gm_step": [0.0, 0.0, 1.0, 1.0]})
    controls = Controls(band=11, cells=37, pden=False, rcbyp=True, trim=7)
    means = []
    for before in (0.05, 0.0, -0.05):
        plant = quiet(residual)
        plant.set_gm_history(np.full(len(plant.gm_kernel), before))
        means.append(plant.step(controls).prop_a)
    # the first half cycle sees the history, the second the residual's decay
    assert means[0] - means[1] == pytest.approx(means[1] - means[2], rel=0.05)
    assert means[0] > means[1] > means[2]
    with pytest.raises(ValueError):
        quiet(residual).set_gm_history(np.zeros(3))


def test_command_line_marks_unmeasured_figures(tmp_path, monkeypatch):
    import model.__main__ as entry
    import model.rows
    monkeypatch.setattr(model.rows, "figures", lambda params, seed, drift: {"lock_us": 30.0, "bw_min_mhz": float("nan")})
    monkeypatch.setattr(entry.Params, "load", staticmethod(lambda path: None))
    assert entry.main([str(tmp_path / "p.json")]) == entry.UNMEASURED


def test_command_line_all_measured(tmp_path, monkeypatch):
    import model.__main__ as entry
    import model.rows
    monkeypatch.setattr(model.rows, "figures", lambda params, seed, drift: {"lock_us": 18.0, "wrong_harmonic": 0})
    monkeypatch.setattr(entry.Params, "load", staticmethod(lambda path: None))
    assert entry.main([str(tmp_path / "p.json")]) == 0


# ------------------------------------------------------------------------------------------------
# gmprop's TRIM on its output
# ------------------------------------------------------------------------------------------------
def test_trim_scales_the_output_current(params):
    plant = quiet(params)
    ratio = params.gm_a_per_v[15] / params.gm_a_per_v[7]
    for held in (-0.3, 0.1, 0.4, 3.0):
        at_seven = float(np.interp(held, params.gm_vdiff_v, params.gm_iout_a))
        assert plant.prop_current(held, 7) == pytest.approx(at_seven, rel=1e-12)
        assert plant.prop_current(held, 15) == pytest.approx(ratio * at_seven, rel=1e-12)
    # past the curve's end its last current is held, at every TRIM
    assert plant.prop_current(5.0, 0) == pytest.approx(params.gm_iout_a[-1] * params.gm_a_per_v[0]
                                                       / params.gm_a_per_v[7], rel=1e-12)
    with pytest.raises(ValueError, match="TRIM"):
        plant.prop_current(0.1, 16)


def test_trim_scales_each_cycles_current(params):
    # PDEN low holds the residual: TRIM 15 over TRIM 7 is the Gm ratio, inside the curve's span and past it
    for residual in (0.2, -0.15, 2.5):
        held = Params.from_dict({**params.to_dict(), "pden_residual_v": residual})
        means = {}
        for trim in (7, 15):
            plant = quiet(held)
            means[trim] = plant.step(Controls(band=11, cells=37, pden=False, trim=trim)).prop_a
        assert means[15] / means[7] == pytest.approx(params.gm_a_per_v[15] / params.gm_a_per_v[7], rel=1e-9)
        assert math.copysign(1, means[7]) == math.copysign(1, residual)


# ------------------------------------------------------------------------------------------------
# the response, read over records
# ------------------------------------------------------------------------------------------------
def test_reseed_gives_the_same_draws_and_a_fresh_flicker(params):
    state = rows.locked(params, 32, 33)
    first, second, other = (copy.deepcopy(state[0]) for _ in range(3))
    for plant, seed in ((first, [1, 2]), (second, [1, 2]), (other, [1, 3])):
        plant.reseed(seed)
    assert first.flicker == second.flicker and first.flicker != state[0].flicker
    assert first.normals_next(50) == second.normals_next(50)
    assert first.normals_next(50) != other.normals_next(50)


def test_compiled_run_matches_python_with_a_shift(params):
    state = rows.locked(params, 32, 33)
    k = np.arange(3000)
    shift = 0.1 / (2 * math.pi * 3.2e9) * np.sin(2 * math.pi * k / 33.3125)
    python = rows.run(*copy.deepcopy(state), len(k), shift, compiled=False)
    compiled = rows.run(*copy.deepcopy(state), len(k), shift)
    assert np.array_equal(python[0], compiled[0]) and python[1] == compiled[1] is True
    with pytest.raises(ValueError, match="shifts"):
        rows.run(*copy.deepcopy(state), 10, shift)


class FakePlant:
    def reseed(self, seed):
        self.rng = np.random.default_rng(seed)


def fake_run(gain, delay):
    """rows.run for a ring that follows the reference's phase by `gain`, `delay` cycles late, on
    noise that the plant's generator gives."""
    def run(plant, logic, controls, cycles, shift=None):
        reference = np.zeros(cycles) if shift is None else 2 * math.pi * 32 * 100e6 * np.asarray(shift)
        ring = gain * np.r_[np.zeros(delay), reference[:cycles - delay]]
        return ring + 0.3 * plant.rng.standard_normal(cycles), True, controls
    return run


@pytest.mark.parametrize("gain", [0.5, 2.0])
def test_response_known_answer(monkeypatch, gain):
    monkeypatch.setattr(rows, "run", fake_run(gain, 1))
    frequencies = (1.0, 5.0, 25.0)
    gains = rows.response(Params.load(CASE), 32, 1, state=(FakePlant(), None, None), records=3, cycles=800,
                          frequencies=frequencies)
    assert gains.shape == (3, 3)
    # H = g e^-jw, and the noise, the same in each pair of runs, cancels
    expected = gain * np.exp(-2j * math.pi * np.asarray(frequencies) / 100)
    assert gains == pytest.approx(np.tile(expected, (3, 1)), abs=1e-9)


def test_response_rejects_no_records(params):
    with pytest.raises(ValueError, match="records"):
        rows.response(params, 32, 1, state=(FakePlant(), None, None), records=0)


def pole(corner_mhz, frequencies=rows.RESPONSE_MHZ, peak=0.0):
    """One read's gains: a single pole at corner_mhz, with a peak of `peak` dB at 0.3 MHz."""
    f = np.asarray(frequencies)
    bump = 10 ** (peak / 20 * np.exp(-np.log(f / 0.3) ** 2 / 0.1))
    return bump / (1 + 1j * f / corner_mhz)


def read(corners, peaks=None):
    peaks = peaks or [0.0] * len(corners)
    return np.array([pole(c, peak=p) for c, p in zip(corners, peaks)])


def test_gains_db_and_peaking():
    pooled, each = rows.gains_db(read([3.0, 3.0]))
    assert rows.bandwidth_mhz(pooled) == pytest.approx(3.0, rel=0.03)
    assert each.shape == (2, len(rows.RESPONSE_MHZ))
    assert rows.peaking_db(rows.gains_db(read([3.0], [1.5]))[0]) == pytest.approx(1.5, abs=0.05)
    assert rows.peaking_db(pooled) == 0.0
    with pytest.raises(ValueError):
        rows.gains_db(np.zeros((2, 3)))
    with pytest.raises(ValueError):
        rows.gains_db(np.full((2, 3), np.nan))


def test_spread_known_answer():
    assert rows.spread([2.9, 3.1, 3.0], 3.0) == pytest.approx(100 * 0.2 / 3.0)
    assert rows.spread([3.1, 2.9], 3.0) == pytest.approx(100 * 0.2 / 3.0)
    assert rows.spread([0.5, 0.2]) == pytest.approx(0.3)
    assert math.isnan(rows.spread([2.9, float("nan")], 3.0))
    assert math.isnan(rows.spread([2.9, 3.0], float("nan")))
    for bad in ([], [3.0], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(ValueError):
            rows.spread(bad, 3.0)
    with pytest.raises(ValueError):
        rows.spread([1.0, 2.0], -1.0)


def test_response_rows_pick_the_worst_rate_in_both_orders():
    for low_rate, high_rate in ((16, 32), (32, 16)):
        reads = {n: {4: read([3.0, 3.0]), 5: read([3.3, 3.3])} for n in RATES_ALL}
        reads[low_rate] = {3: read([2.4, 2.6], [0.0, 0.0]), 4: read([2.7, 2.7])}
        reads[high_rate] = {5: read([4.0, 4.0], [0.8, 1.2]), 6: read([4.8, 5.2], [0.4, 0.6])}
        out = rows.response_rows(reads)
        assert out["bw_min_mhz"] == pytest.approx(2.5, rel=0.03)
        assert out[f"bw_n{low_rate}_mhz"] == out["bw_min_mhz"] and out[f"trim_n{low_rate}_low"] == 3
        assert out["bw_min_spread_pct"] == pytest.approx(8.0, rel=0.1)
        assert out["bw_max_mhz"] == pytest.approx(5.0, rel=0.03)
        assert out[f"bw_n{high_rate}_high_mhz"] == out["bw_max_mhz"] and out[f"trim_n{high_rate}_high"] == 6
        assert out["bw_max_spread_pct"] == pytest.approx(8.0, rel=0.1)
        # the larger peaking of a rate's two reads, and its spread over the records
        assert out["peaking_db"] == pytest.approx(1.0, abs=0.05)
        assert out["peaking_spread_db"] == pytest.approx(0.4, abs=0.03)
        assert out[f"peaking_n{high_rate}_db"] == out["peaking_db"]


def test_response_rows_without_a_read_are_not_measured():
    reads = {n: {4: read([3.0, 3.0])} for n in RATES_ALL}
    reads[24] = {4: None}
    out = rows.response_rows(reads)
    assert math.isnan(out["bw_n24_mhz"]) and math.isnan(out["bw_min_mhz"]) and math.isnan(out["peaking_db"])
    assert out["bw_n16_mhz"] == pytest.approx(3.0, rel=0.03)
    del reads[24]
    assert math.isnan(rows.response_rows(reads)["bw_max_spread_pct"])


def test_trims_landed_from_the_locked_starts():
    from model.loop import ColdStart
    starts = [ColdStart(n, 0, 1.0, lock, 0, 0.0, 11, 30.0, trim, False)
              for n, lock, trim in ((32, 18.0, 5), (32, 17.0, 7), (32, math.inf, 2), (16, 18.0, 9))]
    assert rows.trims_landed(starts, 32, 6) == (5, 7)
    assert rows.trims_landed(starts, 32, 4) == (4, 7)
    assert rows.trims_landed(starts, 24, 6) == (6, 6)


def test_at_trim_sets_the_trim_and_keeps_lock(params):
    state = rows.locked(params, 32, 33)
    other = (state[1].trim + 3) % 16
    moved = rows.at_trim(state, other, cycles=500)
    assert moved is not None and moved[1].trim == other and moved[1].lock
    assert state[1].trim != other
    assert rows.at_trim(state, state[1].trim)[1].acc == state[1].acc


def test_response_reads_a_doubled_gain(params):
    # the detector's gain doubled: the bandwidth about doubles, and four records agree within 5%
    doubled = Params.from_dict({**params.to_dict(), "step_v": [2 * v for v in params.step_v]})
    frequencies = (1.0, 2.0, 3.0, 4.0, 6.0, 9.0, 14.0)
    found = []
    for case in (params, doubled):
        state = rows.locked(case, 32, 33)
        state[1].trim = 10
        gains = rows.response(case, 32, 33, state=state, records=4, cycles=4000, frequencies=frequencies)
        pooled, each = rows.gains_db(gains)
        bandwidth = rows.bandwidth_mhz(pooled, frequencies)
        assert rows.spread([rows.bandwidth_mhz(g, frequencies) for g in each], bandwidth) < 5
        found.append(bandwidth)
    assert found[1] > 1.6 * found[0]
