# ------------------------------------------------------------------------------------------------
# test_loop.py: tests of the loop bench's preset and start check
# ------------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

VDD = 1.2


# ---- synthetic runs
def preset_trace(f_ring=3.2e9, refrx=0.27e-9, window=(0.3e-9, 0.4e-9), isink_op=146e-6, isink_run=147e-6,
                 cells=29.0, step=2e-12, stop=None):
    """A preset run's columns: the ring at f_ring from t = 0, REF edges refrx after the source's edges
    at T_REF0 and T_REF0 + TREF, a sampling window after each REF edge, CTRL's sink isink_op at t = 0
    and isink_run after it."""
    stop = stop if stop is not None else loop.T_REF0 + loop.TREF + loop.PRESET_TAIL
    t = np.arange(0.0, stop, step)
    w = {name: np.zeros_like(t) for name in loop.COLUMNS}
    w["t"] = t
    w["ring"] = np.sin(2 * np.pi * f_ring * t - 0.3)
    w["p1"] = 0.13 * w["ring"]
    for edge in (loop.T_REF0, loop.T_REF0 + loop.TREF):
        rise = edge + refrx
        w["ref"] += np.where((t >= rise) & (t < rise + 5e-9), VDD, 0.0)
        w["smp"] += np.where((t >= rise + window[0]) & (t < rise + window[1]), VDD, 0.0)
    w["isink"] = np.full_like(t, isink_run)
    w["isink"][0] = isink_op
    w["ctrl"] = np.full_like(t, 1.52)
    w["vrc"] = np.full_like(t, 0.347)
    w["code"] = np.full_like(t, cells)
    return w


def test_preset_point_known_answer():
    p = loop.preset_point(preset_trace(), 29, VDD, "case")
    assert p["f"] == pytest.approx(3.2e9, rel=2e-5)
    assert p["refrx_delay"] == pytest.approx(0.27e-9, abs=3e-12)
    assert p["centre_s"] == pytest.approx(0.35e-9, abs=3e-12)
    assert p["window_s"] == pytest.approx(0.1e-9, abs=3e-12)
    assert p["isink_op"] == pytest.approx(146e-6)
    assert p["isink"] == pytest.approx(147e-6)


def test_preset_point_frequency_scales():
    slow = loop.preset_point(preset_trace(f_ring=2.8e9), 29, VDD, "case")
    assert slow["f"] == pytest.approx(2.8e9, rel=2e-5)


def test_preset_point_wrong_cells_fails():
    with pytest.raises(loop.BenchError, match="cells read"):
        loop.preset_point(preset_trace(cells=30.0), 29, VDD, "case")


def test_preset_point_without_second_edge_fails():
    w = preset_trace(stop=loop.T_REF0 + loop.TREF - 1e-9)
    with pytest.raises(loop.BenchError):
        loop.preset_point(w, 29, VDD, "case")


def test_preset_point_open_window_fails():
    w = preset_trace(window=(0.3e-9, 2e-9))
    with pytest.raises(loop.BenchError, match="does not close"):
        loop.preset_point(w, 29, VDD, "case")


# ---- the code's search
def test_bracket():
    assert loop.bracket({29: 3.19e9, 30: 3.201e9}, 3.2e9) == 29
    assert loop.bracket({30: 3.201e9, 29: 3.19e9}, 3.2e9) == 29
    assert loop.bracket({29: 3.19e9, 30: 3.199e9}, 3.2e9) is None
    assert loop.bracket({29: 3.19e9, 31: 3.21e9}, 3.2e9) is None     # not neighbours
    assert loop.bracket({36: 3.1916e9, 37: 3.1997e9, 38: 3.2080e9}, 3.2e9) == 37


def test_next_codes_follows_the_slope():
    # 10 MHz a code, 3.2 GHz 4.5 codes above code 33
    freqs = {32: 3.145e9, 33: 3.155e9}
    assert loop.next_codes(freqs, 3.2e9) == [37, 38]
    assert loop.next_codes({33: 3.155e9, 32: 3.145e9}, 3.2e9) == [37, 38]
    assert loop.next_codes({40: 3.245e9, 41: 3.255e9}, 3.2e9) == [35, 36]


def test_next_codes_needs_a_rising_slope():
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.next_codes({32: 3.155e9, 33: 3.145e9}, 3.2e9)
    with pytest.raises(loop.BenchError):
        loop.next_codes({32: 3.155e9}, 3.2e9)


def test_nearest_pair():
    low, reach = loop.nearest_pair({36: 3.1916e9, 37: 3.1997e9}, 3.2e9)
    assert low == 36 and reach == pytest.approx((3.2e9 - 3.1916e9) / 8.1e6)
    low, reach = loop.nearest_pair({30: 3.17e9, 31: 3.18e9, 36: 3.19e9, 37: 3.199e9}, 3.2e9)
    assert low == 36
    with pytest.raises(loop.BenchError):
        loop.nearest_pair({30: 3.17e9, 32: 3.19e9}, 3.2e9)


# ---- the start check
def test_start_reference_known_answer():
    # the ff_cold case: operating-point sinks at codes 29 and 30, F = 0.952
    i_start, cell = loop.start_reference(146.379e-6, 150.6e-6, 0.952)
    assert cell == pytest.approx(4.221e-6)
    assert i_start == pytest.approx(146.379e-6 + 0.952 * 4.221e-6)


def test_start_reference_swapped_codes_fail():
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.start_reference(150.6e-6, 146.379e-6, 0.952)


def checker(i_start=150.397e-6, cell_op=4.221e-6):
    bench = loop.Loop.__new__(loop.Loop)
    bench.i_start, bench.cell_op, bench.k, bench.frac, bench.vdd = i_start, cell_op, 29, 0.952, VDD
    return bench


def start_trace(i0, moved_at=None):
    t = np.arange(0.0, 20e-9, 10e-12)
    w = {"t": t, "isink": np.full_like(t, i0), "ref": np.where(t > 5e-9, VDD, 0.0),
         "startdev": np.zeros_like(t)}
    if moved_at is not None:
        w["startdev"][t >= moved_at] = VDD
    return w


def test_start_check_passes_at_the_reference():
    figures = checker().start_check(start_trace(150.397e-6 + 0.02 * 4.221e-6), 10e-9)
    assert figures["start_dac_err_cells"] == pytest.approx(0.02, abs=1e-4)
    assert figures["start_cells_moved"] == 0


@pytest.mark.parametrize("cells", [0.086, -0.086])
def test_start_check_fails_a_tenth_of_a_cell_either_way(cells):
    with pytest.raises(loop.BenchError, match="start check"):
        checker().start_check(start_trace(150.397e-6 + cells * 4.221e-6), 10e-9)


def test_start_check_fails_a_cell_that_moves():
    with pytest.raises(loop.BenchError, match="left the start code"):
        checker().start_check(start_trace(150.397e-6, moved_at=3e-9), 10e-9)


# ---- the run's output
def test_read_run_missing_file(tmp_path):
    with pytest.raises(loop.BenchError, match="not written"):
        loop.read_run(tmp_path)


def test_read_run_wrong_columns(tmp_path):
    (tmp_path / "loop.dat").write_text("t a b\n0 1 2\n1 2 3\n")
    with pytest.raises(loop.BenchError, match="columns"):
        loop.read_run(tmp_path)


def test_read_run_garbled(tmp_path):
    (tmp_path / "loop.dat").write_text(" ".join(loop.COLUMNS) + "\n" + "0 " * (len(loop.COLUMNS) - 1) + "x\n")
    with pytest.raises(ValueError):
        loop.read_run(tmp_path)


# ---- the start state
def state_folder(tmp_path, start, begin, end=None, stand_ins=()):
    loop.write_state(tmp_path, set(stand_ins), start)
    probes = [node for block, node in loop.SLOW_NODES + loop.SAMPLE_NODES if block not in stand_ins]
    lines = []
    for k, node in enumerate(probes):
        lines.append(f"begin{k}              =  {begin.get(node, 0.5):.6e}")
        lines.append(f"end{k}                =  {(end or {}).get(node, 0.6):.6e} from=  1.0e-08 to=  1.4e-08")
    (tmp_path / "loop.log").write_text("\n".join(lines) + "\n")
    return probes


def test_write_state_holds_and_probes(tmp_path):
    loop.write_state(tmp_path, set(), {"xtop.xband2.xb5.a": 2.4978, "xtop.xring.vbl": 0.7691})
    text = (tmp_path / "state.sp").read_text()
    assert ".ic v(xtop.xband2.xb5.a) = 2.497800" in text
    assert "vbl) =" not in text         # checked, never held
    # one held node and div48's 10 flop nodes
    assert text.count(".ic ") == 11
    assert ".ic v(xtop.xdiv48.o0) = 0" in text and ".ic v(xtop.xdiv48.xfd.y) = {vdd}" in text
    assert "find v(xtop.xring.vbl) at=0" in text
    assert "avg v(xtop.sn) from={tstop - 4e-09} to={tstop}" in text


def test_write_state_leaves_out_stand_ins(tmp_path):
    loop.write_state(tmp_path, {"ring", "bandcap", "div48"}, {"xtop.xring.vbf": 0.96, "xtop.vcm": 0.6})
    text = (tmp_path / "state.sp").read_text()
    assert "xring" not in text and "xband" not in text and "xdiv48" not in text
    assert ".ic v(xtop.vcm) = 0.600000" in text


def test_read_state_known_answer(tmp_path):
    probes = state_folder(tmp_path, {}, {"xtop.vcm": 0.6001}, {"xtop.vcm": 0.6006})
    state = loop.read_state(tmp_path)
    assert set(state) == set(probes)
    assert state["xtop.vcm"] == (pytest.approx(0.6001), pytest.approx(0.6006))


def test_read_state_missing_measure_fails(tmp_path):
    state_folder(tmp_path, {}, {})
    text = (tmp_path / "loop.log").read_text().replace("end3 ", "xend3 ")
    (tmp_path / "loop.log").write_text(text)
    with pytest.raises(loop.BenchError, match="no value"):
        loop.read_state(tmp_path)


def test_read_state_without_files_fails(tmp_path):
    with pytest.raises(loop.BenchError, match="no readable start state"):
        loop.read_state(tmp_path)


def test_check_state_passes_within_tolerance(tmp_path):
    state_folder(tmp_path, {"xtop.vcm": 0.6, "xtop.xring.vbl": 0.77}, {"xtop.vcm": 0.6004, "xtop.xring.vbl": 0.7725})
    held, checked = loop.check_state(tmp_path)
    assert held == pytest.approx(0.4e-3)
    assert checked == pytest.approx(2.5e-3)


@pytest.mark.parametrize("off", [2e-3, -2e-3])
def test_check_state_fails_a_held_node_off_either_way(tmp_path, off):
    state_folder(tmp_path, {"xtop.vcm": 0.6, "xtop.xring.vbl": 0.77}, {"xtop.vcm": 0.6 + off, "xtop.xring.vbl": 0.77})
    with pytest.raises(loop.BenchError, match=r"xtop.vcm reads .*\(held, within 1 mV\)"):
        loop.check_state(tmp_path)


@pytest.mark.parametrize("off", [4e-3, -4e-3])
def test_check_state_fails_a_checked_node_off_either_way(tmp_path, off):
    state_folder(tmp_path, {"xtop.vcm": 0.6, "xtop.xring.vbl": 0.77}, {"xtop.vcm": 0.6, "xtop.xring.vbl": 0.77 + off})
    with pytest.raises(loop.BenchError, match=r"xring.vbl reads .*\(checked, within 3 mV\)"):
        loop.check_state(tmp_path)


def test_check_state_names_the_worst_node(tmp_path):
    state_folder(tmp_path, {"xtop.vcm": 0.6, "xtop.xccspd.gp": 0.6}, {"xtop.vcm": 0.605, "xtop.xccspd.gp": 0.602})
    with pytest.raises(loop.BenchError, match="xtop.vcm reads 0.6050"):
        loop.check_state(tmp_path)
    state_folder(tmp_path, {"xtop.vcm": 0.6, "xtop.xccspd.gp": 0.6}, {"xtop.vcm": 0.602, "xtop.xccspd.gp": 0.605})
    with pytest.raises(loop.BenchError, match="xtop.xccspd.gp reads 0.6050"):
        loop.check_state(tmp_path)


def test_check_state_without_start_is_zero(tmp_path):
    state_folder(tmp_path, {}, {})
    assert loop.check_state(tmp_path) == (0.0, 0.0)


def state_bench(start):
    bench = loop.Loop.__new__(loop.Loop)
    bench.start_state = start
    return bench


def test_state_at_follows_the_measured_codes():
    bench = state_bench({"xtop.xring.vbl": 0.77, "xtop.vcm": 0.6})
    measured = {33: {"state": {"xtop.xring.vbl": 0.770, "xtop.vcm": 0.6}},
                34: {"state": {"xtop.xring.vbl": 0.768, "xtop.vcm": 0.6}}}
    assert bench.state_at(37, measured)["xtop.xring.vbl"] == pytest.approx(0.762)
    assert bench.state_at(31, {34: measured[34], 33: measured[33]})["xtop.xring.vbl"] == pytest.approx(0.774)
    assert bench.state_at(37, {}) == bench.start_state


# ---- steps and corners
def test_steps_within_the_stops():
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert loop.STEP["whole"][corner] <= 0.8 * 6.25e-12
        assert loop.STEP["spur"][corner] == pytest.approx(1 / (200 * loop.FTARGET))
    assert loop.STEP["whole"]["ss_hot"] <= 0.8 * 8e-12


def corner_env(monkeypatch, tmp_path, name):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                       "SIGNOFF_CORNER": name, "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD25": "2.5",
                       "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)


def bench_args(**extra):
    import argparse
    return argparse.Namespace(behavioural="", band=None, code=None, until=None, **extra)


def test_loop_takes_its_step_from_the_corner(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "ss_hot")
    monkeypatch.setenv("TARCS_WORKERS", "2")
    bench = loop.Loop(bench_args())
    assert bench.step("whole") == 5e-12
    assert bench.step("fitted") == 6.25e-12
    assert bench.workers == 2


def test_loop_unknown_corner_fails(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "nokit")
    with pytest.raises(loop.BenchError, match="no fixed step for corner 'nokit'"):
        loop.Loop(bench_args())


def test_loop_without_signoff_fails(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "tt")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(loop.BenchError, match="SIGNOFF_HEADER"):
        loop.Loop(bench_args())


def test_write_params_uses_the_deck_step(monkeypatch, tmp_path):
    corner_env(monkeypatch, tmp_path, "tt")
    bench = loop.Loop(bench_args())
    bench.write_params(tmp_path, 2e-9, 20e-9, 11, pden=0, rcbyp=1)
    assert ".param tstep = 5e-12" in (tmp_path / "params.sp").read_text()
    bench.write_params(tmp_path, 2e-9, 20e-9, 11, pden=0, rcbyp=1, deck="spur")
    assert ".param tstep = 1.5625e-12" in (tmp_path / "params.sp").read_text()
    with pytest.raises(KeyError):
        bench.write_params(tmp_path, 2e-9, 20e-9, 11, pden=0, rcbyp=1, deck="nodeck")


def test_write_state_leaves_the_duty_loop_with_drv(tmp_path):
    loop.write_state(tmp_path, {"drv"}, {"xtop.xdcc.nd": 1.671, "xtop.vcm": 0.6})
    text = (tmp_path / "state.sp").read_text()
    assert "xdcc" not in text
    assert "xtop.vcm" in text


# ---- the op run's nodeset
def test_instance_blocks_read_continuation_lines(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\nxbias a b c bias\nxidac a b\n+ c d\n+ e idac\nCw a 0 1f\n")
    assert loop.instance_blocks(top) == {"xbias": "bias", "xidac": "idac"}


def test_nodeset_from_op_tags_blocks(tmp_path):
    nodes = tmp_path / "nodes.ic"
    nodes.write_text("* Intermediate Transient Solution\n.ic v(refin) = 0.6\n.ic v(xtop.p1) = 2.1\n"
                     ".ic v(xtop.xring.xqhf.s1) = 1.5e-09\n.ic v(xtop.xdiv48.q0) = -0.01\n")
    lines = loop.nodeset_from_op(nodes, {"xring": "ring", "xdiv48": "div48"})
    assert lines == [("", ".nodeset v(xtop.p1) = 2.1"),
                     ("ring", ".nodeset v(xtop.xring.xqhf.s1) = 1.5e-09"),
                     ("div48", ".nodeset v(xtop.xdiv48.q0) = -0.01")]


def test_nodeset_from_op_fails_on_bad_input(tmp_path):
    with pytest.raises(loop.BenchError, match="no node file"):
        loop.nodeset_from_op(tmp_path / "missing.ic", {})
    nodes = tmp_path / "nodes.ic"
    nodes.write_text(".ic v(xtop.xpll.a) = 1\n")
    with pytest.raises(loop.BenchError, match="no instance"):
        loop.nodeset_from_op(nodes, {"xring": "ring"})
    nodes.write_text(".ic v(a) = nan?\n")
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.nodeset_from_op(nodes, {})
    nodes.write_text("* empty\n")
    with pytest.raises(loop.BenchError, match="no node"):
        loop.nodeset_from_op(nodes, {})


# ---- the first preset code
def test_deck_code_known_answer():
    # the lock point's two codes around 3.2 GHz at 7.4 MHz a code: 1% of 3.2 GHz / 1.01 is 31.68 MHz,
    # 4.28 codes under the ring deck's lock code 28.95
    curve = {0: 2.955e9, 28: 3.19297e9, 29: 3.20037e9, 32: 3.2225e9, 63: 3.437e9}
    lock = 28 + (3.2e9 - 3.19297e9) / 7.4e6
    assert loop.deck_code(curve, 3.2e9, 0.01) == pytest.approx(lock - 31.683e6 / 7.4e6, abs=0.01)
    assert loop.deck_code(curve, 3.2e9, fast=0.0) == pytest.approx(lock, abs=1e-6)


def test_deck_code_slope_where_the_pair_is_missing():
    curve = {0: 3.0e9, 32: 3.2e9, 63: 3.4e9}
    # 3.1 GHz at code 16, local slope 6.25 MHz a code: 30.693 MHz is 4.91 codes
    assert loop.deck_code(curve, 3.1e9, 0.01) == pytest.approx(16 - 4.911, abs=0.01)


def test_deck_code_fails_on_a_falling_curve():
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.deck_code({0: 3.4e9, 63: 3.0e9}, 3.2e9, 0.01)


# ---- idac with the static cells merged
def cells_of(lines):
    """{instance: (T pin, m)} of idac_win's cells."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[-1].startswith("m=") and words[-2] == "idac_cell":
            found[words[0]] = (words[6], int(words[-1][2:]))
        elif words and words[-1] == "idac_cell":
            found[words[0]] = (words[6], 1)
    return found


def test_idac_window_counts_every_cell_once():
    cells = cells_of(loop.idac_window(10))
    assert sum(m for _, m in cells.values()) == 63
    assert cells["xcon"] == ("T0", 10)
    assert cells["xcoff"] == ("T62", 63 - 10 - loop.WINDOW)
    assert [name for name in cells if name not in ("xcon", "xcoff")] == [f"xc{i}" for i in range(10, 10 + loop.WINDOW)]
    assert all(cells[f"xc{i}"] == (f"T{i}", 1) for i in range(10, 10 + loop.WINDOW))


@pytest.mark.parametrize("low, absent", [(0, "xcon"), (63 - loop.WINDOW, "xcoff")])
def test_idac_window_at_either_end_has_no_empty_group(low, absent):
    cells = cells_of(loop.idac_window(low))
    assert absent not in cells
    assert sum(m for _, m in cells.values()) == 63


def test_nodeset_leaves_out_idac_cells_and_the_decks_own_nets(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text(".ic v(xtop.xidac.xc12.s) = 0.5\n.ic v(xtop.xidac.xcon.s) = 0.5\n"
                    ".ic v(xtop.xidac.xcore.g2) = 0.4\n.ic v(xtop.xring.vbf) = 1.1\n.ic v(ctrl) = 1.4\n")
    lines = loop.nodeset_from_op(path, {"xidac": "idac", "xring": "ring"})
    assert [line for _, line in lines] == [".nodeset v(xtop.xidac.xcore.g2) = 0.4", ".nodeset v(xtop.xring.vbf) = 1.1"]


def test_nodeset_text_drops_stand_ins_and_with_them_the_top_levels_nets():
    nodeset = [("", ".nodeset v(xtop.p2) = 1.9"), ("ring", ".nodeset v(xtop.xring.vbf) = 1.1"),
               ("ccspd", ".nodeset v(xtop.xccspd.gp) = 0.6")]
    whole = loop.nodeset_text(nodeset, set())
    assert "xtop.p2" in whole and "xring" in whole and "xccspd" in whole
    fitted = loop.nodeset_text(nodeset, {"ring", "div2"})
    assert "xtop.p2" not in fitted and "xring" not in fitted and "xccspd.gp" in fitted


# ---- the ring's snapshot
SNAPSHOT_NODES = """\
.ic v(xtop.p1) = 2.23825
.ic v(xtop.n1) = 1.93219
.ic v(xtop.p2) = 2.05393
.ic v(xtop.n2) = 2.12313
.ic v(xtop.p3) = 1.95792
.ic v(xtop.n3) = 2.23126
.ic v(xtop.xring.xs1.ef) = 1.38168
.ic v(xtop.xring.xs1.el) = 1.43201
.ic v(xtop.xring.xs2.ef) = 1.34913
.ic v(xtop.xring.xs2.el) = 1.51588
.ic v(xtop.xring.xs3.ef) = 1.46752
.ic v(xtop.xring.xs3.el) = 1.42502
.ic v(xtop.xring.ed) = 1.32565
.ic v(xtop.ctrl) = 1.34879
.ic v(xtop.xring.nvf) = 1.56192
.ic v(xtop.xring.vbf) = 0.899404
.ic v(xtop.xring.g2p) = 0.5709
.ic v(xtop.xring.xs1.tf) = 0.202184
.ic v(xtop.xring.xs1.xq1.s1) = 0.003718
.ic v(xtop.xring.xcbb.1) = 0.927946
.ic v(xtop.xband1.xb0.a) = 2.37
.ic v(xtop.p10) = 0.4
"""


def test_snapshot_takes_the_rings_swinging_nets(tmp_path):
    (tmp_path / "nodes.ic").write_text(SNAPSHOT_NODES)
    found = loop.snapshot_from(tmp_path / "nodes.ic")
    assert found["xtop.xring.xs1.ef"] == pytest.approx(1.38168)
    assert found["xtop.xring.xs2.el"] == pytest.approx(1.51588) and found["xtop.xring.ed"] == pytest.approx(1.32565)
    # stage outputs, references, taps, tails, CTRL, inner nodes of devices, other blocks' nets stay out
    for node in ("xtop.p1", "xtop.n3", "xtop.ctrl", "xtop.xring.nvf", "xtop.xring.vbf", "xtop.xring.g2p", "xtop.xring.xs1.tf",
                 "xtop.xring.xs1.xq1.s1", "xtop.xring.xcbb.1", "xtop.xband1.xb0.a", "xtop.p10"):
        assert node not in found
    assert len(found) == 7


def test_snapshot_leaves_out_a_ring_stand_in(tmp_path):
    (tmp_path / "nodes.ic").write_text(SNAPSHOT_NODES)
    assert loop.snapshot_from(tmp_path / "nodes.ic", {"ring", "bandcap"}) == {}
    assert len(loop.snapshot_from(tmp_path / "nodes.ic", {"bandcap"})) == 7


def test_snapshot_fails_on_bad_input(tmp_path):
    with pytest.raises(loop.BenchError, match="no node file"):
        loop.snapshot_from(tmp_path / "nodes.ic")
    (tmp_path / "nodes.ic").write_text(SNAPSHOT_NODES.replace(".ic v(xtop.xring.xs2.ef) = 1.34913\n", ""))
    with pytest.raises(loop.BenchError, match="6 of the ring's 7"):
        loop.snapshot_from(tmp_path / "nodes.ic")
    (tmp_path / "nodes.ic").write_text(SNAPSHOT_NODES.replace("1.32565", "1.3x"))
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.snapshot_from(tmp_path / "nodes.ic")


def test_write_state_starts_the_snapshot_unless_the_ring_is_a_stand_in(tmp_path):
    snapshot = {"xtop.xring.ed": 1.32565, "xtop.xring.xs1.ef": 1.38168}
    loop.write_state(tmp_path, {"bandcap"}, {}, snapshot)
    text = (tmp_path / "state.sp").read_text()
    assert ".ic v(xtop.xring.ed) = 1.325650" in text and ".ic v(xtop.xring.xs1.ef) = 1.381680" in text
    loop.write_state(tmp_path, {"ring", "bandcap"}, {}, snapshot)
    assert "xtop.xring" not in (tmp_path / "state.sp").read_text()


def test_snapshot_holds_the_duty_loop(tmp_path):
    start = {"xtop.xdcc.oa": 1.6171, "xtop.xdcc.nd": 1.6172, "xtop.xring.vbl": 0.6731, "xtop.xring.nvd": 1.1366}
    loop.write_state(tmp_path, set(), start, {"xtop.xring.ed": 1.3})
    text = (tmp_path / "state.sp").read_text()
    assert ".ic v(xtop.xdcc.oa) = 1.617100" in text and ".ic v(xtop.xdcc.nd) = 1.617200" in text
    assert "v(xtop.xring.vbl) =" not in text           # the ring's references stay checked
    assert ".ic v(xtop.xring.nvd) = 1.136600" in text
    assert json.loads((tmp_path / "state.json").read_text())["held"] == ["xtop.xdcc.nd", "xtop.xdcc.oa",
                                                                        "xtop.xring.nvd"]
    loop.write_state(tmp_path, set(), start)
    assert "v(xtop.xdcc.oa) =" not in (tmp_path / "state.sp").read_text()
    assert json.loads((tmp_path / "state.json").read_text())["held"] == []


def test_correction_known_answer():
    # the phase falls at the step edge (index 1) and the loop brings it back up by 6 degrees
    assert loop.correction_deg([0.5, -9.5, -7.0, -3.5]) == pytest.approx(6.0)
    # a loop that pushes the wrong way reads negative
    assert loop.correction_deg([0.0, -10.0, -12.0, -14.5]) == pytest.approx(-4.5)
    # the step edge is the second sampling edge: the first is not read
    assert loop.correction_deg([40.0, -4.0, 4.0]) == pytest.approx(8.0)


@pytest.mark.parametrize("phase", [[0.0, -10.0],                # no edge after the step
                                   [0.0, float("nan"), -8.0, -5.0],
                                   [[0.0, -10.0, -5.0]]])
def test_correction_fails_on_bad_input(phase):
    with pytest.raises(loop.BenchError, match="correction"):
        loop.correction_deg(phase)
