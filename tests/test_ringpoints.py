# ------------------------------------------------------------------------------------------------
# test_ringpoints.py: ring deck sessions, nodesets and log reading
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringpoints as ring  # noqa: E402


def corner_stub(tmp_path):
    return {"name": "tt", "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "vdd": 1.2, "vdd25": 2.5, "measured": {}}


# ------------------------------------------------------------------------------------------------
# reference codes and nodesets
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("code, reference", [(0, 0), (15, 0), (16, 0), (17, 32), (32, 32), (47, 32),
                                             (48, 63), (63, 63)])
def test_reference_code_is_the_nearest(code, reference):
    assert ring.reference_code(code) == reference


WRNODEV = """* saved by wrnodev
.ic v(vdd25) = 2.5
.ic v(bandv) = 32
.ic v(codev) = 0
.ic v(xring.nbb) = 1.1
.ic v(xlshv.xb5.x) = 2.5
.ic v(t12d) = 0
.ic v(xidac.xc3.s) = 0.4
"""


def test_whole_nodeset_leaves_only_the_source_nodes():
    lines = ring.nodeset_lines(WRNODEV)
    assert lines == [".nodeset v(vdd25) = 2.5", ".nodeset v(xring.nbb) = 1.1",
                     ".nodeset v(xlshv.xb5.x) = 2.5", ".nodeset v(t12d) = 0",
                     ".nodeset v(xidac.xc3.s) = 0.4"]


def test_shared_nodeset_leaves_band_and_code_nodes_free():
    assert ring.nodeset_lines(WRNODEV, ring.DIFFERS) == [".nodeset v(vdd25) = 2.5",
                                                         ".nodeset v(xring.nbb) = 1.1"]


def test_empty_operating_point_fails():
    with pytest.raises(ring.BenchError):
        ring.nodeset_lines("* nothing saved\n")


def test_setup_includes_the_nodeset_given():
    where = {"name": "tt", "header": "h.spice", "netlist": "n.spice", "vdd": 1.2, "vdd25": 2.5}
    assert '.include "ns_c0.sp"' in ring.setup_text(where, nodeset="ns_c0.sp")
    assert "ns_c0.sp" not in ring.setup_text(where, nodes=True, nodeset="ns_c0.sp")


# ------------------------------------------------------------------------------------------------
# sessions
# ------------------------------------------------------------------------------------------------

def fake_deck(monkeypatch, stopped=(), short=()):
    """run_points with its ngspice sessions replaced: f = 1 GHz + band MHz + code kHz; the points in
    stopped end at 1 ns with a stop in xring.xqst, those in short give no frequency. Returns the
    sessions' (nodeset, points)."""
    sessions = []

    def nodesets(folder, where, codes, workers):
        where.setdefault("nodesets", {}).update({code: f"nodeset_c{code}.sp" for code in ring.REFERENCE_CODES})

    def session(folder, runs, where, nodeset=None):
        sessions.append((nodeset, [(band, code) for band, code, *_ in runs]))
        outcome = []
        for band, code, step, stop, _ in runs:
            if (band, code) in stopped:
                outcome.append(("stopped", "xring.xqst", 1e-9))
            elif (band, code) in short:
                outcome.append(("short",))
            else:
                outcome.append({"t_end": stop, "f_hz": 1e9 + 1e6 * band + 1e3 * code, "isink_a": 1e-5,
                                "vctrl_v": 1.5})
        return outcome, 1.0

    monkeypatch.setattr(ring, "write_nodesets", nodesets)
    monkeypatch.setattr(ring, "run_session", session)
    return sessions


def test_sessions_never_mix_reference_codes(monkeypatch, tmp_path):
    sessions = fake_deck(monkeypatch)
    points = [(band, code) for band in range(0, 64, 7) for code in (0, 63, 32, 33, 14)]
    results = ring.run_points(points, tmp_path, 2, corner_stub(tmp_path))
    for nodeset, members in sessions:
        assert {f"nodeset_c{ring.reference_code(code)}.sp" for _, code in members} == {nodeset}
    assert sorted(p for _, members in sessions for p in members) == sorted(points)
    assert [f for f, _, _ in results] == [1e9 + 1e6 * band + 1e3 * code for band, code in points]


def test_stopped_point_fails_with_band_code_device_and_time(monkeypatch, tmp_path):
    sessions = fake_deck(monkeypatch, stopped={(40, 63)})
    with pytest.raises(ring.NumericalStop) as caught:
        ring.run_points([(40, 0), (40, 63)], tmp_path, 1, corner_stub(tmp_path))
    assert caught.value.device == "xring.xqst" and caught.value.time_s == 1e-9
    assert "band 40, code 63" in str(caught.value) and "1.000 ns" in str(caught.value)
    assert [p for _, members in sessions for p in members].count((40, 63)) == 1


def test_short_point_fails(monkeypatch, tmp_path):
    fake_deck(monkeypatch, short={(3, 0)})
    with pytest.raises(ring.BenchError, match="band 3, code 0: fewer than"):
        ring.run_points([(3, 0), (3, 63)], tmp_path, 1, corner_stub(tmp_path))


@pytest.mark.parametrize("band, code", [(64, 0), (-1, 0), (0, 64), (0, -1), (1.0, 0), (0, "3")])
def test_bad_point_fails(monkeypatch, tmp_path, band, code):
    fake_deck(monkeypatch)
    with pytest.raises(ring.BenchError):
        ring.run_points([(band, code)], tmp_path, 1, corner_stub(tmp_path))


# ------------------------------------------------------------------------------------------------
# step and time base
# ------------------------------------------------------------------------------------------------

def test_step_is_a_fiftieth_of_the_period_under_the_corner_step(tmp_path):
    where = corner_stub(tmp_path)
    where["measured"] = {(0, 0): 4e9, (63, 0): 1e9}
    step, stop, settle = ring.time_base(0, 0, where)
    assert step == pytest.approx(0.25e-9 / 50)
    assert settle == pytest.approx(ring.SETTLE * 0.25e-9)
    assert stop == pytest.approx(settle + (ring.PERIODS + 1) * 0.25e-9 * ring.SLACK["band"])
    assert ring.time_base(63, 0, where)[0] == ring.STEP_MAX_CORNER["tt"]


@pytest.mark.parametrize("low, high", [(0, 21), (21, 0)])
def test_period_between_measured_bands_at_the_same_code(tmp_path, low, high):
    where = corner_stub(tmp_path)
    where["measured"] = {(low, 63): 1 / 0.2e-9, (high, 63): 1 / 0.5e-9, (low, 0): 1 / 0.25e-9}
    period, source = ring.period_estimate(7, 63, where)
    share = (7 - low) / (high - low)
    assert period == pytest.approx(0.2e-9 + 0.3e-9 * share if low == 0 else 0.5e-9 - 0.3e-9 * (1 - share))
    assert source == "bands"


def test_period_from_code_zero_scales_by_the_code_span(tmp_path):
    where = corner_stub(tmp_path)
    where["measured"] = {(0, 0): 1 / 0.2e-9, (21, 0): 1 / 0.5e-9}
    period, source = ring.period_estimate(7, 63, where)
    assert period == pytest.approx(0.3e-9 / (1 + ring.CODE_SPAN))
    assert source == "bands"


def test_period_within_a_band_is_linear_in_f(tmp_path):
    where = corner_stub(tmp_path)
    where["measured"] = {(5, 0): 2e9, (5, 63): 2.6e9}
    period, source = ring.period_estimate(5, 21, where)
    assert period == pytest.approx(1 / 2.2e9)
    assert source == "band"


def test_period_from_the_table_before_any_point(tmp_path):
    where = corner_stub(tmp_path)
    assert ring.period_estimate(0, 0, where) == (pytest.approx(ring.PERIOD_FAST), "table")
    slow = dict(where, name="ss_hot")
    assert ring.period_estimate(63, 0, slow)[0] == pytest.approx(ring.PERIOD_SLOW / ring.CORNER_SPEED["ss_hot"])


def test_unknown_corner_has_no_step(tmp_path):
    where = dict(corner_stub(tmp_path), name="nokit")
    with pytest.raises(ring.BenchError, match="no fixed step"):
        ring.time_base(0, 0, where)


# ------------------------------------------------------------------------------------------------
# reading a session's log
# ------------------------------------------------------------------------------------------------

RUNS = [(0, 0, 5e-12, 1.4e-9, 4e-10), (63, 0, 1e-11, 5.1e-9, 1.4e-9), (32, 63, 1e-11, 3e-9, 8e-10),
        (5, 0, 1e-11, 3e-9, 8e-10)]
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point 0: t_end = 1.4E-09 f_hz = 4.07224E+09 isink_a = 1.57582E-05 vctrl_v = 1.75813
point 1: t_end = 2.3E-09 f_hz = 0
point 2: t_end = 3E-09 f_hz = 0
point 3: t_end = 1.2E-09 f_hz = 0
"""
NOTES = """doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23: trouble with xdv1.xqdm1
doAnalyses: TRAN:  Timestep too small; time = 2.3e-09, timestep = 1.25e-23: trouble with xring.xqst
run simulation(s) aborted
"""


def test_log_gives_each_point_its_outcome():
    outcome = ring.read_session(LOG, NOTES, RUNS, "s0/ring.log")
    assert outcome[0] == {"t_end": 1.4e-9, "f_hz": 4.07224e9, "isink_a": 1.57582e-5, "vctrl_v": 1.75813}
    assert outcome[1] == ("stopped", "xring.xqst", pytest.approx(2.3e-9))
    assert outcome[2] == ("short",)
    assert outcome[3] == ("stopped", "xdv1.xqdm1", pytest.approx(1.2e-9))


def test_stops_match_points_in_either_order():
    swapped = "\n".join(reversed(NOTES.splitlines()))
    outcome = ring.read_session(LOG, swapped, RUNS, "s0/ring.log")
    assert outcome[1][1] == "xring.xqst" and outcome[3][1] == "xdv1.xqdm1"


def test_log_with_a_missing_point_fails():
    with pytest.raises(ring.BenchError, match="band 32, code 63: no result"):
        ring.read_session(LOG.replace("point 2: t_end = 3E-09 f_hz = 0\n", ""), NOTES, RUNS, "s0/ring.log")


def test_garbled_value_fails():
    with pytest.raises(ring.BenchError, match="not a number"):
        ring.read_session(LOG.replace("f_hz = 4.07224E+09", "f_hz = 4.07224E+0-9"), NOTES, RUNS, "s0/ring.log")


def test_point_without_its_sink_fails():
    with pytest.raises(ring.BenchError, match="no isink_a"):
        ring.read_session(LOG.replace(" isink_a = 1.57582E-05", ""), NOTES, RUNS, "s0/ring.log")


# ------------------------------------------------------------------------------------------------
# operating points
# ------------------------------------------------------------------------------------------------

TOTALS = """point 0: t_end = 1.4E-09 f_hz = 4.07224E+09 isink_a = 1.57582E-05 vctrl_v = 1.75813
Total iterations = 1988
Transient iterations = 1338
Transient timepoints = 376
point 1: t_end = 2.3E-09 f_hz = 0
Total iterations = 4637
Transient iterations = 3337
point 2: t_end = 3E-09 f_hz = 0
"""


def test_operating_point_iterations_are_all_less_the_transient():
    assert ring.op_iterations(TOTALS) == {0: 650, 1: 650}


def test_point_carries_its_operating_point_iterations():
    outcome = ring.read_session(TOTALS + "point 3: t_end = 1.2E-09 f_hz = 0\n", NOTES, RUNS, "s0/ring.log")
    assert outcome[0]["op_iter"] == 650 and outcome[0]["f_hz"] == 4.07224e9


def test_stepped_operating_points_are_counted():
    notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3
    assert ring.stepped_in(notes, "s0/ring.log") == 3
    assert ring.stepped_in("Note: Starting spice3 gmin stepping\n", "s0/ring.log") == 1
    assert ring.stepped_in("", "s0/ring.log") == 0


def test_transient_fallback_for_the_operating_point_fails():
    notes = "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
    with pytest.raises(ring.BenchError, match="not a DC solution"):
        ring.read_session(LOG, NOTES + notes, RUNS, "s0/ring.log")


def test_setup_without_newton_goes_straight_to_gmin_stepping():
    where = {"name": "ss_hot", "header": "h.spice", "netlist": "n.spice", "vdd": 1.14, "vdd25": 2.375}
    assert ".options noopiter" in ring.setup_text(where, newton=False)
    assert "noopiter" not in ring.setup_text(where, nodeset="ns_c0.sp")
    assert '.include "ns_c32.sp"' in ring.setup_text(where, nodes=True, probe="ns_c32.sp")


@pytest.mark.parametrize("notes, newton", [("", True), ("Note: Starting dynamic gmin stepping\n", False)])
def test_code_32_run_from_its_nodeset_decides_the_start(monkeypatch, tmp_path, notes, newton):
    probes = []

    def operating_point(folder, where, code, probe=None):
        probes.append(probe)
        return WRNODEV, notes if probe else "Note: Starting dynamic gmin stepping\n"

    monkeypatch.setattr(ring, "operating_point", operating_point)
    where = corner_stub(tmp_path)
    ring.write_nodesets(tmp_path, where, [0, 63], 2)
    assert ring.newton_starts(where) is newton
    assert [p for p in probes if p] == [tmp_path / f"nodeset_c{ring.ringfig.MID}.sp"]
    assert ring.newton_starts(dict(where, name="tt_hot"))


def test_session_without_newton_leaves_its_nodeset_out(monkeypatch, tmp_path):
    def run(folder, deck, label=None, allow=(), stop_ok=False):
        (folder / "ring.err").write_text("Note: Starting dynamic gmin stepping\n")
        return "point 0: t_end = 1.4E-09 f_hz = 4E+09 isink_a = 1E-05 vctrl_v = 1.7\n", 1.0

    monkeypatch.setattr(ring.spice, "run", run)
    monkeypatch.setattr(ring.run_points, "op_stepped", 0)
    where = dict(corner_stub(tmp_path), newton={"tt": False})
    found, _ = ring.run_session(tmp_path / "s000", [(0, 0, 5e-12, 1.4e-9, 4e-10)], where, "nodeset_c0.sp")
    setup = (tmp_path / "s000" / "setup.sp").read_text()
    assert "nodeset_c0.sp" not in setup and ".options noopiter" in setup
    assert found[0]["f_hz"] == 4e9 and ring.run_points.op_stepped == 1


# ------------------------------------------------------------------------------------------------
# points files and session folders
# ------------------------------------------------------------------------------------------------

def test_points_file_and_tuning_csv():
    text = "# held out\n3,9\n62,44  # slow band\n\n1,63,4.5e9,1e-5,1.2\n"
    assert ring.read_points(text, "p.csv") == [(3, 9), (62, 44), (1, 63)]


@pytest.mark.parametrize("text", ["3;9\n", "3\n", "3,x\n", "64,0\n", "0,64\n", "-1,0\n", "# nothing\n"])
def test_bad_points_file_fails(text):
    with pytest.raises(ring.BenchError):
        ring.read_points(text, "p.csv")


def test_session_runs_read_back_what_points_text_wrote():
    runs = [(0, 0, 5e-12, 1.4e-9, 4e-10), (63, 63, 8e-12, 5.1e-9, 1.4e-9)]
    back = ring.session_runs(ring.points_text(runs), "points.sp")
    assert [(b, c) for b, c, *_ in back] == [(0, 0), (63, 63)]
    assert [r[2:] for r in back] == [pytest.approx(r[2:]) for r in runs]


def test_one_run_session_reads_back_one_run():
    back = ring.session_runs(ring.points_text([(5, 7, 6.4e-12, 3e-9, 1e-9)]), "points.sp")
    assert [(b, c) for b, c, *_ in back] == [(5, 7)]


def test_garbled_points_sp_fails():
    text = ring.points_text([(0, 0, 5e-12, 1.4e-9, 4e-10)]).replace("compose pstop", "compose pstp")
    with pytest.raises(ring.BenchError):
        ring.session_runs(text, "points.sp")


def test_tally_counts_stops(tmp_path):
    place = tmp_path / "run" / "s000"
    place.mkdir(parents=True)
    (place / "points.sp").write_text(ring.points_text(RUNS))
    (place / "ring.log").write_text(LOG)
    (place / "ring.err").write_text(NOTES)
    lines, count, stops = ring.tally([tmp_path / "run"])
    assert (count, stops) == (4, 2)
    assert lines[1].startswith("63,0,10.00,stopped,xring.xqst,")


def test_tally_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(ring.BenchError):
        ring.tally([tmp_path])


# ------------------------------------------------------------------------------------------------
# stop-rate runs from the command line
# ------------------------------------------------------------------------------------------------

@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD25": "2.5",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def test_missing_points_file_fails(signoff_env):
    assert ring.main([str(signoff_env / "none.csv"), "--folder", str(signoff_env / "run")]) == 1


@pytest.mark.parametrize("step", ["0.1", "80"])
def test_trial_step_out_of_range_fails(signoff_env, step):
    points = signoff_env / "p.csv"
    points.write_text("3,9\n")
    assert ring.main([str(points), "--folder", str(signoff_env / "run"), "--step-ps", step]) == 1
