# ------------------------------------------------------------------------------------------------
# test_ringfig.py: tests of the ring bench figures
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringfig  # noqa: E402

CODES = (0, 32, 63)


def ladder(top=4e9, step=1.03, span=0.12):
    """Bands in geometric steps, each linear in the DAC code over span of its code-0 frequency."""
    return {band: {code: top / step ** band * (1 + span * code / 63) for code in CODES}
            for band in range(64)}


# ------------------------------------------------------------------------------------------------
# overlap
# ------------------------------------------------------------------------------------------------

def test_overlap_of_a_ladder():
    # ((1 + span) - step) / span = (1.12 - 1.03) / 0.12
    values = ringfig.overlaps(ladder())
    assert len(values) == 63
    assert values == pytest.approx([75.0] * 63, rel=1e-9)


def test_overlap_shrinks_with_a_wider_step():
    assert ringfig.overlaps(ladder(step=1.06))[0] == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("narrow, other", [(10, 40), (40, 10)])
def test_worst_overlap_is_the_smallest_in_either_order(narrow, other):
    curves = ladder()
    curves[narrow + 1][63] *= 0.99          # less overlap with the faster neighbour
    curves[other + 1][63] *= 0.995
    value, band = ringfig.worst_overlap(curves)
    assert band == narrow
    assert value < ringfig.overlaps(curves)[other] < 75.0


def test_overlap_of_a_flat_band_fails():
    curves = ladder()
    curves[5][63] = curves[5][0]
    with pytest.raises(ValueError):
        ringfig.overlaps(curves)


# ------------------------------------------------------------------------------------------------
# band rule and headroom
# ------------------------------------------------------------------------------------------------

def test_band_rule_at_3g2():
    # band 9 is the slowest whose mid-code reaches 3.2 GHz; the recount ties at one count each side
    band, code = ringfig.choose_band(ladder(), 3.2e9)
    assert band == 9
    assert code == pytest.approx(23.005, abs=0.01)
    assert ringfig.headroom(ladder(), band, 3.2e9) == pytest.approx(4.198, abs=0.005)


def test_lower_rate_chooses_a_slower_band():
    band, _ = ringfig.choose_band(ladder(), 1.6e9)
    assert band > 30


def test_band_check_steps_towards_the_target():
    # 2.9% steps, the target 0.5% above band 20's mid-code: the search ends on band 19, floor
    # readings tie the recount (65 and 63) and keep it, 2.4% from mid-code; the check steps to 20
    curves = ladder(step=1.029)
    target = curves[20][32] * 1.005
    band, code = ringfig.choose_band(curves, target, ups=[False] * ringfig.COUNTS)
    assert band == 20
    assert 32 < code < 36
    room, worst_band, _ = ringfig.worst_choice(curves, target)
    assert worst_band == 20
    assert room == pytest.approx(ringfig.headroom(curves, 20, target), abs=1e-9)


def test_headroom_below_a_band_is_negative():
    curves = ladder()
    assert ringfig.headroom(curves, 0, 5e9) < 0
    assert ringfig.headroom(curves, 0, curves[0][0] * 1.06) == pytest.approx(100 * 0.06 / 1.06 * 1.0, rel=1e-6)


@pytest.mark.parametrize("rates", [(1.6e9, 3.2e9), (3.2e9, 1.6e9)])
def test_worst_headroom_is_the_smallest_in_either_order(rates):
    worst, each = ringfig.worst_headroom(ladder(), rates)
    assert each[3.2e9] < each[1.6e9]
    assert worst == each[3.2e9]


def test_div_count_reads_floor_or_ceiling():
    assert ringfig.div_count(3.2e9 * 1.01, 3.2e9, False) == 64
    assert ringfig.div_count(3.2e9 * 1.01, 3.2e9, True) == 65


# ------------------------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------------------------

def test_missing_band_raises():
    curves = ladder()
    del curves[32]
    with pytest.raises(ringfig.Missing):
        ringfig.choose_band(curves, 2.4e9)
    with pytest.raises(ringfig.Missing):
        ringfig.overlaps(curves)


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, "3.2e9", None])
def test_garbled_frequency_raises(bad):
    curves = ladder()
    curves[9][32] = bad
    with pytest.raises(ValueError):
        ringfig.choose_band(curves, 3.2e9)


def test_falling_curve_raises():
    curves = ladder()
    curves[9] = {0: 3.3e9, 32: 3.25e9, 63: 3.2e9}
    with pytest.raises(ValueError):
        ringfig.lock_code(curves, 9, 3.2e9)


def test_no_rate_raises():
    with pytest.raises(ValueError):
        ringfig.worst_headroom(ladder(), [])
