# ------------------------------------------------------------------------------------------------
# test_ring_bench.py: ring bench sessions, nodesets and log reading
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402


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

def fake_bench(monkeypatch, stop_once=()):
    """run_points with its ngspice sessions replaced: f = 1 GHz + band MHz + code kHz, and each
    point in stop_once stopped on its first run. Returns the sessions' (nodeset, points)."""
    sessions = []
    stopped = set()

    def nodesets(folder, where, codes, workers=ring.WORKERS):
        where.setdefault("nodesets", {}).update({code: f"nodeset_c{code}.sp" for code in ring.REFERENCE_CODES})

    def session(folder, runs, where, name, nodeset=None):
        sessions.append((nodeset, [(band, code) for band, code, *_ in runs]))
        outcome = []
        for band, code, step, stop, _ in runs:
            if (band, code) in stop_once and (band, code) not in stopped:
                stopped.add((band, code))
                outcome.append("stopped")
            else:
                outcome.append({"t_end": stop, "f_hz": 1e9 + 1e6 * band + 1e3 * code, "isink_a": 1e-5,
                                "vctrl_v": 1.5})
        return outcome, 1.0

    monkeypatch.setattr(ring, "write_nodesets", nodesets)
    monkeypatch.setattr(ring, "run_session", session)
    return sessions


def test_sessions_never_mix_reference_codes(monkeypatch, tmp_path):
    sessions = fake_bench(monkeypatch)
    points = [(band, code) for band in range(0, 64, 7) for code in (0, 63, 32, 33, 14)]
    results = ring.run_points(points, tmp_path, 2, corner_stub(tmp_path))
    for nodeset, members in sessions:
        assert {f"nodeset_c{ring.reference_code(code)}.sp" for _, code in members} == {nodeset}
    assert sorted(p for _, members in sessions for p in members) == sorted(points)
    assert [f for f, _, _ in results] == [1e9 + 1e6 * band + 1e3 * code for band, code in points]


def test_stopped_point_runs_again_on_a_finer_step(monkeypatch, tmp_path):
    sessions = fake_bench(monkeypatch, stop_once={(40, 63)})
    retries = ring.run_point.retries
    results = ring.run_points([(40, 0), (40, 63)], tmp_path, 2, corner_stub(tmp_path))
    assert ring.run_point.retries == retries + 1
    assert [p for _, members in sessions for p in members].count((40, 63)) == 2
    assert results[1][0] == pytest.approx(1.040063e9)


# ------------------------------------------------------------------------------------------------
# reading a session's log
# ------------------------------------------------------------------------------------------------

RUNS = [(0, 0, 5e-12, 1.4e-9, 4e-10), (63, 0, 1e-11, 5.1e-9, 1.4e-9), (32, 63, 1e-11, 3e-9, 8e-10)]
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point 0: t_end = 1.4E-09 f_hz = 4.07224E+09 isink_a = 1.57582E-05 vctrl_v = 1.75813
doAnalyses: TRAN:  Timestep too small; time = 2.3e-09, timestep = 1.25e-23: trouble with xring.xqst
point 1: t_end = 2.3E-09 f_hz = 0
point 2: t_end = 3E-09 f_hz = 0
Error: incomplete or empty netlist
"""


def read_log(monkeypatch, tmp_path, text, returncode=1):
    monkeypatch.setattr(ring, "ngspice", lambda folder, log: (text, returncode, 2.5))
    return ring.run_session(tmp_path, RUNS, corner_stub(tmp_path), "s0", "nodeset_c0.sp")


def test_log_gives_each_point_its_outcome(monkeypatch, tmp_path):
    outcome, cpu = read_log(monkeypatch, tmp_path, LOG)
    assert outcome[0] == {"t_end": 1.4e-9, "f_hz": 4.07224e9, "isink_a": 1.57582e-5, "vctrl_v": 1.75813}
    assert outcome[1:] == ["stopped", "short"]
    assert cpu == 2.5
    assert '.include "nodeset_c0.sp"' in (tmp_path / "setup.sp").read_text()


def test_log_with_a_missing_point_fails(monkeypatch, tmp_path):
    with pytest.raises(ring.BenchError):
        read_log(monkeypatch, tmp_path, LOG.replace("point 2: t_end = 3E-09 f_hz = 0\n", ""))


def test_log_with_an_error_fails(monkeypatch, tmp_path):
    with pytest.raises(ring.BenchError):
        read_log(monkeypatch, tmp_path, LOG + "Error: unknown subckt: x1\n", returncode=0)


# ------------------------------------------------------------------------------------------------
# worker count
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("value, count", [(None, ring.WORKERS), ("2", 2), ("16", 16)])
def test_worker_count(monkeypatch, value, count):
    if value is None:
        monkeypatch.delenv(ring.WORKERS_SETTING, raising=False)
    else:
        monkeypatch.setenv(ring.WORKERS_SETTING, value)
    assert ring.worker_count() == count


@pytest.mark.parametrize("value", ["0", "17", "two", "", "-1"])
def test_bad_worker_count_fails(monkeypatch, value):
    monkeypatch.setenv(ring.WORKERS_SETTING, value)
    with pytest.raises(ring.BenchError):
        ring.worker_count()
