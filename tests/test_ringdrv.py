# ------------------------------------------------------------------------------------------------
# test_ringdrv.py: tests of the ringdrv duty measure
# ------------------------------------------------------------------------------------------------
import math
import resource
import sys
from pathlib import Path

import numpy as np

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "ringdrv"))
import duty  # noqa: E402

RATE = 3.2e9
STEPS = 50


def clock(offset=0.0, amplitude=0.15, rate=RATE, cycles=9, steps=STEPS, phase=0.3):
    """A sine of the given amplitude shifted up by offset: high for 1/2 + asin(offset / amplitude) / pi
    of each cycle."""
    time = np.arange(cycles * steps + 1) / (rate * steps)
    return time, offset + amplitude * np.sin(2 * math.pi * rate * time + phase)


def expected(offset, amplitude=0.15):
    return 100 * (0.5 + math.asin(offset / amplitude) / math.pi)


def write(path, time, pad, buffer=None, ring=None):
    buffer = pad if buffer is None else buffer
    ring = pad if ring is None else ring
    lines = [" time vpad vbuf vring"] + [f" {t:.10e} {a:.10e} {b:.10e} {c:.10e}"
                                         for t, a, b, c in zip(time, pad, buffer, ring)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------------
# duty, frequency, swing
# ------------------------------------------------------------------------------------------------

def test_balanced_clock_reads_fifty():
    percent, frequency, swing = duty.duty(*clock())
    assert percent == pytest.approx(50, abs=0.05)
    assert frequency == pytest.approx(RATE, rel=1e-3)
    assert swing == pytest.approx(0.3, rel=0.01)


def test_offset_clock_reads_its_duty():
    # 0.03 V on 0.15 V: 56.41%
    percent, _, _ = duty.duty(*clock(offset=0.03))
    assert percent == pytest.approx(expected(0.03), abs=0.05)
    assert percent == pytest.approx(56.41, abs=0.05)


def test_inverted_clock_reads_the_complement():
    # a swapped pair (PADN - PADP) swaps rising and falling edges
    time, value = clock(offset=0.03)
    percent, _, _ = duty.duty(time, -value)
    assert percent == pytest.approx(100 - expected(0.03), abs=0.05)


def test_half_rate_reads_half_frequency():
    percent, frequency, _ = duty.duty(*clock(offset=-0.02, rate=1.6e9, steps=62))
    assert frequency == pytest.approx(1.6e9, rel=1e-3)
    assert percent == pytest.approx(expected(-0.02), abs=0.05)


def test_window_is_the_last_whole_cycles():
    # a start-up of two bad cycles (offset 0.06 V) before seven good ones (0.015 V)
    time, value = clock(offset=0.015)
    value = np.where(time < 2 / RATE, value + 0.045, value)
    percent, _, _ = duty.duty(time, value)
    assert percent == pytest.approx(expected(0.015), abs=0.05)


def trapezoid(centres, rate=RATE, cycles=9, ramp=10e-12):
    """+-1 V clock with linear 10 ps edges centred on the given alternating rise and fall times."""
    corners, levels = [0.0], [-1.0]
    for index, centre in enumerate(centres):
        level = 1.0 if index % 2 == 0 else -1.0
        corners += [centre - ramp / 2, centre + ramp / 2]
        levels += [-level, level]
    time = np.arange(cycles * 200 + 1) / (rate * 200)
    return time, np.interp(time, corners, levels)


def test_alternating_cycles_cancel_over_an_even_count():
    # every second high phase 4 ps long and every other 4 ps short, as the first div2 pulls the ring
    period = 1 / RATE
    centres = []
    for cycle in range(9):
        stretch = 4e-12 if cycle % 2 else -4e-12
        centres += [(cycle + 0.25) * period, (cycle + 0.75) * period + stretch]
    time, value = trapezoid(centres)
    assert duty.duty(time, value)[0] == pytest.approx(50, abs=0.01)
    # over an odd count the pull shows: cycles 5 to 7 hold one long phase more than short ones
    assert duty.duty(time, value, cycles=3)[0] == pytest.approx(50 + 100 * 4e-12 / (3 * period), abs=0.01)


def test_glitch_fails():
    # a 20 ps dip through zero inside one high phase
    time, value = clock()
    value = np.where(np.abs(time - 7.5 / RATE + 0.25 / RATE + 0.3 / (2 * math.pi * RATE)) < 10e-12, -0.05, value)
    with pytest.raises(duty.RecordError, match="not a clean clock"):
        duty.duty(time, value)


def test_too_short_a_record_fails():
    with pytest.raises(duty.RecordError, match="rising crossings"):
        duty.duty(*clock(cycles=3))


def test_window_inside_the_start_up_fails():
    with pytest.raises(duty.RecordError, match="periods of the start"):
        duty.duty(*clock(cycles=6))


# ------------------------------------------------------------------------------------------------
# the duty loop's drift and residual offset
# ------------------------------------------------------------------------------------------------

def settling(before, after, cycles=17):
    """A +-1 V clock high for `before` of each period up to cycle 11 and `after` from cycle 12, the
    first of the last four whole cycles; its rising edges stay put."""
    period = 1 / RATE
    centres = []
    for cycle in range(cycles):
        high = before if cycle < 12 else after
        centres += [(cycle + 0.25) * period, (cycle + 0.25 + high) * period]
    return trapezoid(centres, cycles=cycles)


@pytest.mark.parametrize("before, after", [(0.52, 0.5), (0.5, 0.52), (0.49, 0.505)])
def test_drift_reads_the_last_step(before, after):
    assert duty.drift(*settling(before, after)) == pytest.approx(100 * (after - before), abs=0.02)


def test_settled_clock_has_no_drift():
    assert duty.drift(*settling(0.51, 0.51)) == pytest.approx(0, abs=0.02)


def test_drift_of_too_short_a_record_fails():
    with pytest.raises(duty.RecordError, match="needed for the drift"):
        duty.drift(*clock(cycles=7))


@pytest.mark.parametrize("offset", [0.01, -0.004])
def test_mean_reads_the_offset(offset):
    # the whole cycles of a sine average to zero: the mean is the offset, in volts
    assert duty.mean(*clock(offset=offset)) == pytest.approx(offset, abs=2e-5)


def test_mean_follows_the_last_cycles():
    # +-1 V high for 0.52 of each period: 0.04 V, after 0.45 (-0.1 V) before
    assert duty.mean(*settling(0.45, 0.52)) == pytest.approx(0.04, abs=1e-3)


# ------------------------------------------------------------------------------------------------
# worst of the two rates
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("pair, answer", [((48.5, 51.0), 48.5), ((51.0, 48.5), 48.5),
                                          ((49.0, 51.5), 51.5), ((51.5, 49.0), 51.5)])
def test_worst_is_furthest_from_fifty(pair, answer):
    assert duty.worst(pair) == answer


# ------------------------------------------------------------------------------------------------
# records and the bench's figures
# ------------------------------------------------------------------------------------------------

def run_folder(tmp_path, offset_3g2=0.0, offset_1g6=0.0, log="ngspice_cpu_min = 2.000\n"):
    write(tmp_path / "ringdrv_3g2.txt", *clock(offset=offset_3g2, cycles=20))
    write(tmp_path / "ringdrv_1g6.txt", *clock(offset=offset_1g6, rate=1.6e9, steps=62, cycles=12))
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return tmp_path


def figures(capsys):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def test_bench_prints_the_worst_rate(tmp_path, capsys):
    duty.main(run_folder(tmp_path, offset_3g2=0.004, offset_1g6=-0.009))
    found = figures(capsys)
    assert found["duty_3g2_pct"] == pytest.approx(expected(0.004), abs=0.05)
    assert found["duty_1g6_pct"] == pytest.approx(expected(-0.009), abs=0.05)
    assert found["duty_pct"] == found["duty_1g6_pct"]
    assert found["f_3g2_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert found["f_1g6_ghz"] == pytest.approx(1.6, rel=1e-3)
    assert found["swing_mvppd"] == pytest.approx(300, rel=0.01)
    assert found["pad_mean_3g2_mv"] == pytest.approx(4.0, abs=0.02)
    assert found["pad_mean_1g6_mv"] == pytest.approx(-9.0, abs=0.02)
    assert found["duty_drift_3g2_pct"] == pytest.approx(0, abs=0.02)
    # ngspice's 2 minutes plus this process's own CPU so far (the whole test session's)
    own = resource.getrusage(resource.RUSAGE_SELF)
    assert 2.0 <= found["cpu_min"] <= 2.0 + (own.ru_utime + own.ru_stime) / 60 + 0.001


def test_missing_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "ringdrv_1g6.txt").unlink()
    with pytest.raises(duty.RecordError, match="no such record"):
        duty.main(folder)


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "ringdrv_3g2.txt"
    lines = path.read_text().splitlines()
    lines[100] = " 3.1e-11 nan-ish 0.1 0.1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(duty.RecordError, match="unreadable"):
        duty.main(folder)


def test_record_without_its_columns_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "ringdrv_3g2.txt"
    path.write_text(path.read_text().replace("vbuf", "vbuffer", 1))
    with pytest.raises(duty.RecordError, match="header"):
        duty.main(folder)


def test_wrong_rate_fails(tmp_path):
    folder = run_folder(tmp_path)
    write(folder / "ringdrv_3g2.txt", *clock(rate=2.4e9))
    with pytest.raises(duty.RecordError, match="more than 10%"):
        duty.main(folder)


def test_missing_cpu_line_fails(tmp_path):
    with pytest.raises(duty.RecordError, match="ngspice_cpu_min"):
        duty.main(run_folder(tmp_path, log="no figures here\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(duty.RecordError, match="no ngspice log"):
        duty.main(run_folder(tmp_path, log=None))
