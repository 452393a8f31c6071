# ------------------------------------------------------------------------------------------------
# test_loopfig.py: tests of the loop bench figures
# ------------------------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopfig  # noqa: E402

CASES = ROOT / "tests" / "cases"

FREF = 100e6
TREF = 1 / FREF
TRING = TREF / 32                  # 3.2 GHz, N = 32
COUNT_MIN, COUNT_MAX = -0.5, 0.5   # the specification's count row


def ring_around(t_ref, period, phase_deg, before=20, after=20):
    """Rising ring crossings of a steady ring whose crossing nearest t_ref is phase_deg late."""
    first = t_ref + phase_deg / 360.0 * period
    return first + period * np.arange(-before, after + 1)


def modulated_ring(period, count, peak_rad, fmod, start=1e-9, theta=0.3):
    """Ring crossings phase-modulated at fmod with the given peak."""
    nominal = start + period * np.arange(count)
    return nominal + peak_rad / (2 * math.pi) * period * np.sin(2 * math.pi * fmod * nominal + theta)


# ------------------------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------------------------

def test_crossings_rising_and_falling_interpolated():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [-1.0, 3.0, -1.0, -1.0]
    assert loopfig.crossings(t, v) == pytest.approx([0.25], abs=1e-12)
    assert loopfig.crossings(t, v, rising=False) == pytest.approx([1.75], abs=1e-12)


def test_crossings_at_a_level():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 1.2, 0.0]
    assert loopfig.crossings(t, v, 0.6) == pytest.approx([0.5], abs=1e-12)
    assert loopfig.crossings(t, v, 0.6, rising=False) == pytest.approx([1.5], abs=1e-12)
    assert loopfig.crossings(t, v, 0.3) == pytest.approx([0.25], abs=1e-12)


def test_crossings_of_a_sine():
    # 50 samples a period, offset so that no sample falls on a crossing
    t = np.arange(0, 40 * TRING, TRING / 50) + TRING / 137
    v = 0.3 * np.sin(2 * math.pi * t / TRING)
    rising = loopfig.crossings(t, v)
    falling = loopfig.crossings(t, v, rising=False)
    assert len(rising) == 39
    assert len(falling) == 40
    assert np.abs(rising - TRING * np.arange(1, 40)).max() < 0.1e-12
    assert np.abs(falling - TRING * (np.arange(40) + 0.5)).max() < 0.1e-12


def test_crossings_repeated_time_point():
    t = [0.0, 1.0, 1.0, 2.0]
    v = [-2.0, -1.0, 1.0, 2.0]
    assert loopfig.crossings(t, v) == pytest.approx([1.0], abs=1e-12)


def test_crossings_flat_signal_has_none():
    assert len(loopfig.crossings([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])) == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0, 1.0, 2.0], [-1.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [-1.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 0.5, 1.0]),
])
def test_crossings_refuses_bad_input(t, v):
    with pytest.raises(ValueError):
        loopfig.crossings(t, v)


# ------------------------------------------------------------------------------------------------
# ring_phase
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [-170.0, -90.0, -30.0, -10.0, 0.0, 10.0, 30.0, 90.0, 170.0])
def test_ring_phase_reads_late_and_early(phase):
    t_ref = 50e-9
    ring = ring_around(t_ref, TRING, phase)
    assert loopfig.ring_phase([t_ref], ring)[0] == pytest.approx(phase, abs=1e-6)


def test_ring_phase_uses_the_local_period():
    # 100 crossings at 3.2 GHz, then 100 at 1.6 GHz: each edge must be read at its own rate
    fast = 10e-9 + TRING * np.arange(100)
    slow = fast[-1] + 2 * TRING * np.arange(1, 101)
    ring = np.concatenate([fast, slow])
    edge_fast = fast[50] - 30.0 / 360.0 * TRING
    edge_slow = slow[50] - 30.0 / 360.0 * 2 * TRING
    phases = loopfig.ring_phase([edge_fast, edge_slow], ring)
    assert phases == pytest.approx([30.0, 30.0], abs=1e-6)


def test_ring_phase_outside_the_ring_reads_nan():
    ring = ring_around(50e-9, TRING, 0.0)
    phases = loopfig.ring_phase([ring[0] - TRING, 50e-9, ring[-1] + TRING], ring)
    assert math.isnan(phases[0])
    assert phases[1] == pytest.approx(0.0, abs=1e-6)
    assert math.isnan(phases[2])


@pytest.mark.parametrize("ref, ring", [
    ([50e-9], [49e-9, 50.2e-9]),
    ([50e-9], []),
    ([], [49e-9, 50e-9, 51e-9]),
    ([math.nan], [49e-9, 50e-9, 51e-9]),
    ([50e-9], [49e-9, math.nan, 51e-9]),
    ([50e-9], [49e-9, 51e-9, 50e-9]),
])
def test_ring_phase_refuses_bad_input(ref, ring):
    with pytest.raises(ValueError):
        loopfig.ring_phase(ref, ring)


# ------------------------------------------------------------------------------------------------
# wrap and unwrap_deg
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("deg, wrapped", [
    (30.0, 30.0), (-30.0, -30.0), (190.0, -170.0), (-190.0, 170.0), (765.0, 45.0), (-765.0, -45.0),
])
def test_wrap(deg, wrapped):
    assert float(loopfig.wrap(deg)) == pytest.approx(wrapped, abs=1e-9)


@pytest.mark.parametrize("step", [70.0, -70.0])
def test_unwrap_recovers_a_slipping_phase(step):
    phase = 20.0 + step * np.arange(30)
    assert loopfig.unwrap_deg(loopfig.wrap(phase)) == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("func", [loopfig.wrap, loopfig.unwrap_deg])
@pytest.mark.parametrize("deg", [[], [10.0, math.nan, 30.0]])
def test_phase_wrapping_refuses_bad_input(func, deg):
    with pytest.raises(ValueError):
        func(deg)


# ------------------------------------------------------------------------------------------------
# count_error
# ------------------------------------------------------------------------------------------------

def reference(count=25, start=100e-9):
    return start + TREF * np.arange(count)


def div_at(ratio, start=100.37e-9, count=40):
    """DIV edges of a ring at ratio times the right frequency."""
    return start + TREF / ratio * np.arange(count)


@pytest.mark.parametrize("ratio, expected", [
    (1.0, 0.0), (33 / 32, 0.625), (31 / 32, -0.625), (2.0, 20.0), (0.5, -10.0),
])
def test_count_error_known_ratios(ratio, expected):
    assert loopfig.count_error(reference(), div_at(ratio)) == pytest.approx(expected, abs=1e-6)


def test_count_error_takes_the_last_cycles_only():
    ref = reference(40)
    early = 100e-9 + TREF / 2.0 * np.arange(20)
    late = early[-1] + TREF * np.arange(1, 40)
    assert loopfig.count_error(ref, np.concatenate([early, late])) == pytest.approx(0.0, abs=1e-6)


def test_count_error_window_length():
    ref = reference(12)
    assert loopfig.count_error(ref, div_at(33 / 32), cycles=10) == pytest.approx(10 * 33 / 32 - 10, abs=1e-6)


@pytest.mark.parametrize("ref, div", [
    (reference(20), div_at(1.0)),
    (reference(), div_at(1.0)[:2]),
    (reference(), []),
    ([], div_at(1.0)),
    (reference(), np.append(div_at(1.0)[:-1], math.nan)),
    (np.append(reference()[:-1], math.nan), div_at(1.0)),
    (reference(), div_at(1.0)[::-1]),
])
def test_count_error_refuses_bad_input(ref, div):
    with pytest.raises(ValueError):
        loopfig.count_error(ref, div)


# ------------------------------------------------------------------------------------------------
# Recorded cases (behavioural loop at tt, N = 32)
# ------------------------------------------------------------------------------------------------

def test_neighbour_harmonic_reads_0625():
    ref, div = loopfig.read_case(CASES / "neighbour_harmonic.csv")
    assert loopfig.count_error(ref, div) == pytest.approx(0.625, abs=0.02)


@pytest.mark.xfail(strict=True, reason="a ring on the neighbouring harmonic (3.3 GHz) must fail the count row")
def test_neighbour_harmonic_within_count_row():
    ref, div = loopfig.read_case(CASES / "neighbour_harmonic.csv")
    assert COUNT_MIN <= loopfig.count_error(ref, div) <= COUNT_MAX


def test_right_harmonic_reads_zero():
    ref, div = loopfig.read_case(CASES / "right_harmonic.csv")
    err = loopfig.count_error(ref, div)
    assert err == pytest.approx(0.0, abs=0.02)
    assert COUNT_MIN <= err <= COUNT_MAX


def test_script_prints_count_error():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loopfig.py"),
                           str(CASES / "neighbour_harmonic.csv")], capture_output=True, text=True, check=True)
    name, _, value = done.stdout.strip().partition(" = ")
    assert name == "count_err"
    assert float(value) == pytest.approx(0.625, abs=0.02)


@pytest.mark.parametrize("text", [
    "ref,1e-9\nclk,2e-9\n",
    "ref,1e-9\ndiv,two\n",
    "ref,1e-9\ndiv\n",
    "ref,1e-9\ndiv,nan\n",
    "ref,1e-9\ndiv,1e-9,2e-9\n",
    "ref,1e-9\nref,2e-9\n",
    "# no edges\n",
    "",
])
def test_read_case_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "case.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        loopfig.read_case(path)


def test_read_case_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        loopfig.read_case(tmp_path / "absent.csv")


def test_read_case_sorts_and_skips_comments(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text("# header\ndiv,3e-9\nref,2e-9   # late\n\nref,1e-9\ndiv,4e-9\n")
    ref, div = loopfig.read_case(path)
    assert list(ref) == [1e-9, 2e-9]
    assert list(div) == [3e-9, 4e-9]


# ------------------------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------------------------

SPUR_START, SPUR_STOP = 2e-9, 82e-9    # eight reference cycles


@pytest.mark.parametrize("period", [TRING, 2 * TRING])
@pytest.mark.parametrize("peak", [0.002, 0.011, 0.04])
def test_spur_reads_the_modulation_at_fref(period, peak):
    ring = modulated_ring(period, 400, peak, FREF)
    dbc, fitted = loopfig.spur_dbc(ring, FREF, SPUR_START, SPUR_STOP)
    assert dbc == pytest.approx(20 * math.log10(peak / 2), abs=0.5)
    assert fitted == pytest.approx(peak, rel=0.06)


@pytest.mark.parametrize("fmod", [37e6, 50e6, 200e6])
def test_spur_ignores_modulation_at_another_rate(fmod):
    peak = 0.011
    ring = modulated_ring(TRING, 400, peak, fmod)
    dbc, _ = loopfig.spur_dbc(ring, FREF, SPUR_START, SPUR_STOP)
    assert dbc < 20 * math.log10(peak / 2) - 20


def test_spur_picks_fref_beside_a_larger_tone():
    nominal = 1e-9 + TRING * np.arange(400)
    phi = 0.005 * np.sin(2 * math.pi * FREF * nominal) + 0.05 * np.sin(2 * math.pi * 37e6 * nominal + 1.0)
    ring = nominal + phi / (2 * math.pi) * TRING
    dbc, _ = loopfig.spur_dbc(ring, FREF, SPUR_START, SPUR_STOP)
    assert dbc == pytest.approx(20 * math.log10(0.005 / 2), abs=0.5)


def test_spur_of_a_clean_ring_is_far_down():
    ring = 1e-9 + TRING * np.arange(400)
    dbc, _ = loopfig.spur_dbc(ring, FREF, SPUR_START, SPUR_STOP)
    assert dbc < -120


@pytest.mark.parametrize("ring, start, stop", [
    (1e-9 + TRING * np.arange(400), 2e-9, 20e-9),
    (np.array([]), SPUR_START, SPUR_STOP),
    (np.append(1e-9 + TRING * np.arange(399), math.nan), SPUR_START, SPUR_STOP),
    (1e-9 + TRING * np.arange(400), SPUR_STOP, SPUR_START),
])
def test_spur_refuses_bad_input(ring, start, stop):
    with pytest.raises(ValueError):
        loopfig.spur_dbc(ring, FREF, start, stop)


# ------------------------------------------------------------------------------------------------
# integral_pull_pct
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("decisions, cancel_up, expected", [
    ([1] * 16, True, 100.0),
    ([0] * 16, False, 100.0),
    ([0] * 16, True, -100.0),
    ([1] * 16, False, -100.0),
    ([1, 0] * 8, True, 0.0),
    ([0, 1] * 8, False, 0.0),
    ([1] * 12 + [0] * 4, True, 50.0),
    ([0] * 4 + [1] * 12, False, -50.0),
    ([1] * 4 + [0] * 12, True, -50.0),
    ([0] * 12 + [1] * 4, False, 50.0),
    ([1] * 9 + [0] * 7, True, 12.5),
])
def test_integral_pull(decisions, cancel_up, expected):
    assert loopfig.integral_pull_pct(decisions, cancel_up) == pytest.approx(expected, abs=1e-9)


def test_integral_pull_takes_the_last_16():
    assert loopfig.integral_pull_pct([0] * 84 + [1] * 16, True) == pytest.approx(100.0)
    assert loopfig.integral_pull_pct([1] * 16 + [0] * 16, True) == pytest.approx(-100.0)


@pytest.mark.parametrize("decisions", [
    [1] * 15,
    [],
    [1] * 15 + [2],
    [1] * 15 + [-1],
    [1] * 15 + [0.5],
    [1] * 15 + [math.nan],
    [2] + [1] * 16,
])
def test_integral_pull_refuses_bad_decisions(decisions):
    with pytest.raises(ValueError):
        loopfig.integral_pull_pct(decisions, True)


@pytest.mark.parametrize("cancel_up", [1, "False", None])
def test_integral_pull_refuses_a_vague_direction(cancel_up):
    with pytest.raises(TypeError):
        loopfig.integral_pull_pct([1] * 16, cancel_up)
