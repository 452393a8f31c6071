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
