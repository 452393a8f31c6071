# ------------------------------------------------------------------------------------------------
# test_model_bench.py: the model bench's deck runner
# ------------------------------------------------------------------------------------------------
import importlib.util
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


WHERE = {"name": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vdd25": 2.5}


def fake_ngspice(folder, body):
    """An executable named ngspice that runs `body` as Python, first on PATH."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir(parents=True, exist_ok=True)
    tool.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return str(tool.parent) + os.pathsep + os.environ["PATH"]


# the stdout buffer flushed in the middle of a line, then a note on stderr, then the line's rest
SPLIT = """
sys.stdout.write("trim 3: gm = 8.6e-06\\ntrim 4")
sys.stdout.flush()
sys.stderr.write("Note: Starting dynamic gmin stepping\\nNote: Dynamic gmin stepping completed\\n")
sys.stderr.flush()
sys.stdout.write(": gm = 9.47e-06\\ntrim 5: gm = 1.04e-05\\n")
"""


def test_a_note_on_stderr_leaves_the_printed_lines_whole(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, SPLIT))
    text = bench.run_deck("cmp", tmp_path / "run", {}, WHERE)
    found = {int(k): float(v) for k, v in re.findall(r"(?m)^trim (\d+): gm = (\S+)\s*$", text)}
    assert found == {3: 8.6e-06, 4: 9.47e-06, 5: 1.04e-05}
    assert (tmp_path / "run" / "cmp.err").read_text().startswith("Note:")


def test_an_error_on_stderr_fails_the_deck(bench, tmp_path, monkeypatch):
    body = 'print("trim 0: gm = 1e-05")\nsys.stderr.write("Error: no such vector isink\\n")'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.run_deck("cmp", tmp_path / "run", {}, WHERE)


def test_a_non_zero_exit_fails_the_deck(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'print("trim 0: gm = 1e-05")\nsys.exit(1)'))
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.run_deck("cmp", tmp_path / "run", {}, WHERE)


def test_each_deck_cpu_is_kept_under_its_folder(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "sum(range(200000))"))
    cpu = bench.spice.CPU
    before, share = cpu.seconds, cpu.by_label.get("front_pden", 0.0)
    bench.run_deck("cmp", tmp_path / "front_pden", {}, WHERE)
    assert cpu.by_label["front_pden"] > share
    assert cpu.seconds - before == pytest.approx(cpu.by_label["front_pden"] - share)


STOP = """
print("trim 0: gm = 1e-05")
sys.stderr.write("doAnalyses: TRAN:  Timestep too small; time = 7.75e-08, timestep = 1.25e-15: trouble with node \\"xring.xqst\\"\\n")
"""


def test_a_stop_fails_the_deck_with_device_and_time(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, STOP))
    with pytest.raises(bench.spice.NumericalStop) as stop:
        bench.run_deck("cmp", tmp_path / "run", {}, WHERE)
    assert stop.value.time_s == pytest.approx(77.5e-9)
    assert stop.value.device == "xring.xqst"
    assert str(stop.value).startswith("cmp:")
    # no second run: one log only
    assert sorted(path.name for path in (tmp_path / "run").glob("*.log")) == ["cmp.log"]


def test_every_deck_has_a_fixed_step_at_every_corner_it_runs(bench):
    for deck in ("isf", "start_ring", "start_rails", "front"):
        for corner in ("tt", "ss_hot", "ff_cold"):
            assert bench.deck_step(deck, dict(WHERE, name=corner)) > 0
    # the drift decks run only away from the corner's own temperature
    assert set(bench.DECK_STEP["drift_hot"]) == {"tt", "ff_cold"}
    assert set(bench.DECK_STEP["drift_cold"]) == {"tt", "ss_hot"}
    # 0.8 of the smallest stop: 10 ps at tt, 5 ps at ff_cold (the 125 C deck)
    assert bench.deck_step("drift_hot", dict(WHERE, name="ff_cold")) <= 0.8 * 5e-12
    assert bench.deck_step("drift_hot", dict(WHERE, name="tt")) <= 0.8 * 10e-12
    assert bench.deck_step("start_ring", WHERE) <= 0.8 / (40 * 3.2e9)


def test_an_unknown_corner_has_no_step(bench):
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.deck_step("isf", dict(WHERE, name="nokit"))


def test_no_retry_is_left(bench):
    source = (ROOT / "benches" / "model.py").read_text()
    assert "STEP_SCALES" not in source and "scale *" not in source


def test_a_missing_deck_fails(bench, tmp_path):
    with pytest.raises(OSError):
        bench.run_deck("absent", tmp_path / "run", {}, WHERE)


def test_the_drift_skips_only_the_corners_own_temperature(bench):
    assert bench.drift_ends(27.0) == [("cold", -40), ("hot", 125)]
    assert bench.drift_ends(125.0) == [("cold", -40)]
    assert bench.drift_ends(-40.0) == [("hot", 125)]


def test_the_leak_interval_ends_before_the_node_step(bench):
    # at ss_hot the window closes at 2.63 ns: 2.5 ns on lies inside the node step at 5 ns
    deck = (Path(bench.DECKS) / "front.sp").read_text()
    step = re.search(r"(?m)^iinjp .*pulse\(0 \S+ (\S+) ", deck).group(1)
    assert f"if tb > {step} - tring/3" in deck and f"let tb = {step} - tring/3" in deck
    assert f"let ti0 = {step} - tring/3" in deck
    assert 'echo "error: the leak' in deck


# ---- the block runs shared with the agree bench
def shared_where(tmp_path, name="tt", comment="model"):
    (tmp_path / "h.spice").write_text(f"* {name}\n.temp 27\n")
    (tmp_path / "c.spice").write_text(f"* The cells of bench {comment}\n.subckt a x\n.ends\n")
    return dict(WHERE, name=name, header=str(tmp_path / "h.spice"), netlist=str(tmp_path / "c.spice"))


def fake_measure(calls, fails=False):
    import numpy as np

    def measure(where, folder, values, errors, shown):
        calls.append(str(folder))
        if fails:
            errors.append("isf: timestep too small at 24.99 ns")
            return
        values.update({"kick_rad_per_c": np.float64(-2.5e13), "gm_a_per_v": np.array([5e-6, 5.5e-6]),
                       "leak_tau_s": 6.057e-9})
        shown["s_curve_zero_deg"] = "-8.02"
    return measure


def test_block_runs_once_and_the_other_bench_takes_them(bench, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "FIT_SHARED", tmp_path / "fit")
    monkeypatch.setattr(bench, "measure", fake_measure(calls))
    v1, s1, e1, n1 = bench.shared_measure(shared_where(tmp_path, comment="model"), tmp_path / "m")
    v2, s2, e2, n2 = bench.shared_measure(shared_where(tmp_path, comment="agree"), tmp_path / "a", bench="agree")
    assert calls == [str(tmp_path / "m")]
    assert e1 == e2 == [] and n1 is None and "the model bench's" in n2
    assert v2 == {"kick_rad_per_c": -2.5e13, "gm_a_per_v": [5e-6, 5.5e-6], "leak_tau_s": 6.057e-9}
    assert s2 == {"s_curve_zero_deg": "-8.02"}


def test_block_runs_again_at_another_corner_or_netlist(bench, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "FIT_SHARED", tmp_path / "fit")
    monkeypatch.setattr(bench, "measure", fake_measure(calls))
    bench.shared_measure(shared_where(tmp_path), tmp_path / "1")
    bench.shared_measure(shared_where(tmp_path, name="ss_hot"), tmp_path / "2")
    where = shared_where(tmp_path)
    Path(where["netlist"]).write_text("* The cells\n.subckt a x y\n.ends\n")
    bench.shared_measure(where, tmp_path / "3")
    assert len(calls) == 3


def test_block_runs_with_an_error_leave_nothing(bench, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "FIT_SHARED", tmp_path / "fit")
    monkeypatch.setattr(bench, "measure", fake_measure(calls, fails=True))
    _, _, errors, _ = bench.shared_measure(shared_where(tmp_path), tmp_path / "1")
    assert errors == ["isf: timestep too small at 24.99 ns"]
    assert not list((tmp_path / "fit").rglob("fit.json"))
    _, _, errors, _ = bench.shared_measure(shared_where(tmp_path), tmp_path / "2", bench="agree")
    assert len(calls) == 2 and errors


def test_shared_block_runs_garbled_fail(bench, monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench, "FIT_SHARED", tmp_path / "fit")
    monkeypatch.setattr(bench, "measure", fake_measure(calls))
    bench.shared_measure(shared_where(tmp_path), tmp_path / "1")
    done, = (tmp_path / "fit").rglob("fit.json")
    done.write_text('{"bench": "model"}')
    with pytest.raises(bench.BenchError, match="can't be read"):
        bench.shared_measure(shared_where(tmp_path), tmp_path / "2")
