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


def write(path, time, pad, buffer=None, ring=None, sink=None):
    buffer = pad if buffer is None else buffer
    ring = pad if ring is None else ring
    sink = np.full_like(time, 150e-6) if sink is None else sink
    lines = [" time vpad vbuf vring isink"] + [f" {t:.10e} {a:.10e} {b:.10e} {c:.10e} {d:.10e}"
                                               for t, a, b, c, d in zip(time, pad, buffer, ring, sink)]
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


def test_mean_over_the_clock_reads_the_value_there():
    # a sink that steps from 100 to 160 uA after cycle 4: the last four cycles read 160 uA, not the
    # record's mean, and not the clock's own zero
    time, value = clock(offset=0.01)
    sink = np.where(time < 4.5 / RATE, 100e-6, 160e-6)
    assert duty.mean(time, sink, clock=value) == pytest.approx(160e-6, rel=1e-6)
    assert duty.mean(time, sink, cycles=8, clock=value) < 150e-6


def test_mean_over_a_clock_without_cycles_fails():
    time, value = clock(cycles=3)
    with pytest.raises(duty.RecordError, match="rising crossings"):
        duty.mean(time, np.ones_like(time), clock=value)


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

def run_folder(tmp_path, offset_3g2=0.0, offset_1g6=0.0, sink_3g2=150e-6, sink_1g6=140e-6):
    time, value = clock(offset=offset_3g2, cycles=20)
    write(tmp_path / "ringdrv_3g2.txt", time, value, sink=np.full_like(time, sink_3g2))
    time, value = clock(offset=offset_1g6, rate=1.6e9, steps=62, cycles=12)
    write(tmp_path / "ringdrv_1g6.txt", time, value, sink=np.full_like(time, sink_1g6))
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


def test_bench_prints_each_rate_own_sink(tmp_path, capsys):
    duty.main(run_folder(tmp_path, sink_3g2=156e-6, sink_1g6=98e-6))
    found = figures(capsys)
    assert found["sink_3g2_ua"] == pytest.approx(156, abs=0.01)
    assert found["sink_1g6_ua"] == pytest.approx(98, abs=0.01)


def test_missing_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "ringdrv_1g6.txt").unlink()
    with pytest.raises(duty.RecordError, match="no such record"):
        duty.main(folder)


def test_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "ringdrv_3g2.txt"
    lines = path.read_text().splitlines()
    lines[100] = " 3.1e-11 nan-ish 0.1 0.1 1e-4"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(duty.RecordError, match="unreadable"):
        duty.main(folder)


@pytest.mark.parametrize("column", ["vbuf", "isink"])
def test_record_without_its_columns_fails(tmp_path, column):
    folder = run_folder(tmp_path)
    path = folder / "ringdrv_3g2.txt"
    path.write_text(path.read_text().replace(column, column + "x", 1))
    with pytest.raises(duty.RecordError, match="header"):
        duty.main(folder)


def test_wrong_rate_fails(tmp_path):
    folder = run_folder(tmp_path)
    write(folder / "ringdrv_3g2.txt", *clock(rate=2.4e9))
    with pytest.raises(duty.RecordError, match="more than 10%"):
        duty.main(folder)


# ------------------------------------------------------------------------------------------------
# the bench script: corner, deck inputs, held-out points
# ------------------------------------------------------------------------------------------------
import ringdrv  # noqa: E402
import spice  # noqa: E402

WHERE = {"name": "tt", "dir": ".", "header": "/models/header.spice", "netlist": "/cells/netlist.spice",
         "vdd": 1.2, "vdd25": 2.5, "temp": 27.0}


def params(text):
    """{name: value} of the .param and .csparam lines of a setup text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in (".param", ".csparam"):
            pairs = " ".join(words[1:]).replace(" = ", "=").split()
            found.update(pair.split("=") for pair in pairs)
    return found


def test_setup_puts_each_rate_in_its_own_slot():
    found = params(ringdrv.setup_text(WHERE, [(11, 5e-12), (44, 10e-12)], code=30))
    assert (found["band_3g2"], found["band_1g6"]) == ("11", "44")
    assert float(found["step_3g2"]) == 5e-12 and float(found["step_1g6"]) == 10e-12
    assert (found["code"], found["rates"]) == ("30", "2")
    assert (found["vdd"], found["vdd25"]) == ("1.2", "2.5")


def test_setup_of_one_run_runs_one_rate():
    found = params(ringdrv.setup_text(WHERE, [(20, 6.25e-12)], code=7))
    assert (found["band_3g2"], found["rates"], found["code"]) == ("20", "1", "7")
    assert float(found["step_3g2"]) == 6.25e-12


def test_setup_includes_the_corner():
    text = ringdrv.setup_text(WHERE, [(11, 5e-12), (44, 10e-12)])
    assert '.include "/models/header.spice"' in text and '.include "/cells/netlist.spice"' in text


@pytest.mark.parametrize("band, code, step, words", [(64, 32, 5e-12, "band"), (-1, 32, 5e-12, "band"),
                                                     (11, 0, 5e-12, "code"), (11, 63, 5e-12, "code"),
                                                     (11, 32, 0.1e-12, "step"), (11, 32, 5e-9, "step")])
def test_bad_point_fails(band, code, step, words):
    with pytest.raises(ringdrv.BenchError, match=words):
        ringdrv.setup_text(WHERE, [(band, step)], code=code)


def test_three_runs_fail():
    with pytest.raises(ringdrv.BenchError, match="one or two"):
        ringdrv.setup_text(WHERE, [(11, 5e-12)] * 3)


def test_unknown_corner_fails():
    with pytest.raises(ringdrv.BenchError, match="nocorner"):
        ringdrv.choice("nocorner")


def test_each_corner_steps_within_the_deck_limits():
    for bands, steps in ringdrv.CHOICE.values():
        for band, step in zip(bands, steps):
            ringdrv.check_point(band, ringdrv.CODE, step)
        # the slower rate takes the higher band (more capacitance)
        assert bands[0] < bands[1]


def idac_groups(code):
    """(m, T level) of every idac_cell instance in the deck, at the given code."""
    deck = (ROOT / "benches" / "ringdrv" / "ringdrv.sp").read_text()
    levels = {"ton": 1, "toff": 0}
    groups = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 7 and words[7] == "idac_cell":
            expression = line.split("m={", 1)[1].split("}", 1)[0]
            groups.append((eval(expression, {"code": code}), levels[words[6]]))
    return groups


@pytest.mark.parametrize("code", [1, 32, 50, 62])
def test_deck_holds_all_63_cells_code_of_them_on(code):
    groups = idac_groups(code)
    assert sum(m for m, _ in groups) == 63
    assert sum(m for m, on in groups if on) == code


def write_points(tmp_path, text):
    path = tmp_path / "points.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("rate", [0, 1])
def test_held_out_points_are_none_of_the_bench(rate):
    name = ("3g2", "1g6")[rate]
    points = ringdrv.read_points(ROOT / "benches" / "ringdrv" / f"heldout_{name}.csv")
    assert len(points) == len(set(points)) >= 8
    assert all(code != ringdrv.CODE for _, code in points)
    bench = {bands[rate] for bands, _ in ringdrv.CHOICE.values()}
    assert not bench & {band for band, _ in points}


def test_points_file_reads_band_then_code(tmp_path):
    path = write_points(tmp_path, "# band, code\n12, 20\n\n40,45  # slow\n")
    assert ringdrv.read_points(path) == [(12, 20), (40, 45)]


@pytest.mark.parametrize("text, words", [("12\n", "band, code"), ("12, x\n", "band, code"),
                                         ("12, 63\n", "code"), ("# none\n", "no points")])
def test_bad_points_file_fails(tmp_path, text, words):
    with pytest.raises(ringdrv.BenchError, match=words):
        ringdrv.read_points(write_points(tmp_path, text))


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ringdrv.BenchError, match="no such points file"):
        ringdrv.read_points(tmp_path / "none.csv")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in spice.CORNER_SETTINGS.values():
        monkeypatch.delenv(name, raising=False)
    assert ringdrv.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_runs_both_rates_and_prints_their_figures(tmp_path, monkeypatch, capsys):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.14", "SIGNOFF_VDD25": "2.375",
                "SIGNOFF_TEMP": "125"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    seen = []

    def fake_run(folder, deck, label=None):
        seen.append(params((Path(folder) / "setup.sp").read_text()))
        run_folder(Path(folder), offset_3g2=0.003)
        spice.CPU.add(30.0, label)
        return "", 30.0

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "CPU", spice.Cpu())
    assert ringdrv.main([]) == 0
    found = figures(capsys)
    bands, steps = ringdrv.CHOICE["ss_hot"]
    assert (seen[0]["band_3g2"], seen[0]["band_1g6"], seen[0]["rates"]) == (str(bands[0]), str(bands[1]), "2")
    assert (found["band_3g2"], found["band_1g6"], found["code"]) == (bands[0], bands[1], 32)
    assert found["duty_pct"] == pytest.approx(expected(0.003), abs=0.05)
    # ngspice's 30 s plus this process's own CPU so far (the whole test session's)
    own = resource.getrusage(resource.RUSAGE_SELF)
    assert 0.5 <= found["cpu_min"] <= 0.5 + (own.ru_utime + own.ru_stime) / 60 + 0.001


def test_held_out_stop_is_counted_not_raised(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD25": "2.5",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)

    def fake_run(folder, deck, label=None):
        band = int(params((Path(folder) / "setup.sp").read_text())["band_3g2"])
        if band == 40:
            raise spice.NumericalStop("stopped", "xring.xqst", 1.5e-9)
        run_folder(Path(folder))
        return "", 6.0

    monkeypatch.setattr(spice, "run", fake_run)
    points = write_points(tmp_path, "10, 20\n40, 45\n")
    assert ringdrv.main(["--points", str(points), "--step-ps", "6", "--folder", str(tmp_path / "runs")]) == 0
    out = capsys.readouterr().out
    assert "band 10 code 20: 3.2000 GHz" in out
    assert "band 40 code 45: stopped in xring.xqst at 1.500 ns" in out
    assert "points = 2, stops = 1, failed = 0" in out
