# ------------------------------------------------------------------------------------------------
# test_model_bench.py: the model bench's deck runner
# ------------------------------------------------------------------------------------------------
import importlib.util
import math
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


def test_an_operating_point_by_transient_fails_the_deck(bench, tmp_path, monkeypatch):
    body = 'print("trim 0: gm = 1e-05")\nsys.stderr.write("Note: Transient op started\\n")'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    with pytest.raises(bench.BenchError, match="fell back to a transient"):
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
    for deck in ("isf", "ctrlstep", "start_ring", "start_rails", "front", "gmstep"):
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
    for deck in ("isf", "ctrlstep"):
        with pytest.raises(bench.BenchError, match="nokit"):
            bench.deck_step(deck, dict(WHERE, name="nokit"))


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


# ---- no runs shared with another bench
def test_no_bench_reads_the_model_benchs_runs(bench):
    source = (ROOT / "benches" / "model.py").read_text()
    assert not hasattr(bench, "shared_measure") and not hasattr(bench, "FIT_SHARED")
    assert "fcntl" not in source and '"fit"' not in source and "input_key" not in source


# ---- CTRL's step on a fake ngspice
FAKE_RING = """
import math, re, sys
from pathlib import Path
import numpy as np
sys.path.insert(0, {benches!r})
import modelfit
par = {{k: float(v) for k, v in re.findall(r"(?m)^\\.param (\\w+) = (\\S+)$", Path("ctrlstep.par").read_text())}}
start = Path("ctrlstep.ic").read_text()
f0, df, delay, tau = 3.2e9, 17.6e6, 1.5e-9, 1.0e-9
t = np.arange(0, par["tend"] + 1e-13, 1e-12)
if par["warm"] > 0:
    assert ".ic" not in start
    phase = 2 * math.pi * f0 * t
    columns = {{"p1": 1.9 + 0.15 * np.sin(phase), "n1": 1.9 - 0.15 * np.sin(phase)}}
    for k, node in enumerate({swinging!r}):
        columns[node] = 1.6 + 0.1 * np.sin(phase + k)
    for k, node in enumerate({slow!r}):
        columns[node] = 0.5 + 0.01 * k + 0.02 * np.cos(phase)
    name = "warm.txt"
else:
    assert start.count(".ic") == {count}
    after = np.clip(t - par["tctrl"], 0, None)
    phase = 2 * math.pi * (f0 * t + par["stepped"] * modelfit.ctrl_response(after, df, delay, tau))
    columns = {{"vp": 1.9 + 0.15 * np.sin(phase), "vn": 1.9 - 0.15 * np.sin(phase),
               "vctrl": np.full_like(t, 1.4), "isink": np.full_like(t, 140e-6)}}
    name = "step.txt" if par["stepped"] > 0 else "free.txt"
rows = np.column_stack([t] + list(columns.values()))
np.savetxt(name, rows, header=" ".join(["time"] + list(columns)), comments="")
"""


def test_ctrl_step_known_answer_on_a_fake_ring(bench, tmp_path, monkeypatch):
    body = FAKE_RING.format(benches=str(ROOT / "benches"), swinging=bench.SWINGING, slow=bench.SLOW,
                            count=len(bench.SWINGING) + len(bench.SLOW))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    found = bench.ctrl_step(WHERE, tmp_path / "run", 9, 32, 3.2e9)
    assert found["ctrl_delay_s"] == pytest.approx(1.5e-9, abs=0.03e-9)
    assert found["ctrl_pole_hz"] == pytest.approx(1 / (2 * math.pi * 1e-9), rel=0.04)
    assert found["ctrl_step_hz"] == pytest.approx(17.6e6, rel=0.01)
    assert found["ctrl_fit_rms_pct"] < 1
    assert found["period"] == pytest.approx(1 / 3.2e9, rel=1e-4)
    assert found["tapcm"] == pytest.approx(1.9, abs=1e-3) and found["tapamp"] == pytest.approx(0.15, abs=1e-3)
    assert found["vctrl"] == pytest.approx(1.4) and found["isink"] == pytest.approx(140e-6)

    # both runs start from the warm-up's end: the swinging nets at its last instant, the rest at their means
    start = (tmp_path / "run" / "ctrlstep" / "ctrlstep.ic").read_text()
    assert start == (tmp_path / "run" / "ctrlstep_free" / "ctrlstep.ic").read_text()
    values = {node: float(v) for node, v in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", start)}
    last = 2 * math.pi * 3.2e9 * bench.CTRL_WARM
    assert values["xring.xs1.ef"] == pytest.approx(1.6 + 0.1 * math.sin(last), abs=1e-5)
    assert values["xring.ed"] == pytest.approx(1.6 + 0.1 * math.sin(last + 6), abs=1e-5)
    assert values["vcm"] == pytest.approx(0.5 + 0.01 * bench.SLOW.index("vcm"), abs=2e-4)
    for place, stepped in (("ctrlstep", 1), ("ctrlstep_free", 0)):
        par = (tmp_path / "run" / place / "ctrlstep.par").read_text()
        assert f".param stepped = {stepped}" in par and ".param warm = 0" in par


def test_ctrl_step_fails_on_a_warm_up_without_its_nodes(bench, tmp_path, monkeypatch):
    body = ("import numpy as np\n"
            "t = np.arange(0, 6e-9, 1e-12)\n"
            "np.savetxt('warm.txt', np.column_stack([t, np.sin(2e10 * t), -np.sin(2e10 * t)]), "
            "header='time p1 n1', comments='')")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    with pytest.raises(bench.modelfit.FitError, match="no column"):
        bench.ctrl_step(WHERE, tmp_path / "run", 9, 32, 3.2e9)


# ---- the loop bench's block runs
def fake_runs(bench, monkeypatch, calls, failing=()):
    import numpy as np

    def job(name, result):
        def run(*args):
            calls.append((name, args[2:]))
            if name in failing:
                raise bench.BenchError(f"{name}: timestep too small at 3.1 ns")
            return result(*args) if callable(result) else result
        return run

    tap = {"period": 1 / 3.2e9, "tapcm": 1.9, "tapamp": 0.15, "vctrl": 1.45, "isink": 1.4e-4,
           "ctrl_delay_s": 1.5e-9, "ctrl_pole_hz": 113e6, "ctrl_step_hz": 17.6e6, "ctrl_fit_rms_pct": 3.2}
    phases = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    kicks = {"phases": phases, "steps": -5e-4 * np.cos(phases), "period": 1 / 3.2e9}
    degrees = [36.0 * k for k in range(10)]
    runs = {k: {"phase": p, "dv": 0.7 * math.sin(math.radians(p + 8)), "kickp": 1e-16, "kickn": -1e-16,
                "held": 0.7} for k, p in enumerate(degrees)}
    first = {"tau": 6e-9, "window": 140e-12, "centre": 1.2e-9, "strobe": 1.7e-9, "mid": 2.2e-9, "late": 3e-9,
             "cnode": 65e-15, "slope": 5e9}
    gm = {"gm_a_per_v": [7e-6] * 16, "gm_offset_v": 1e-3, "gm_vdiff_v": [-0.1, 0, 0.1],
          "gm_iout_a": [-7e-7, 0, 7e-7], "icell_a": 4e-6, "inl_cells": [0.0] * 64, "rc_pole_hz": 7e5}
    monkeypatch.setattr(bench, "ctrl_step", job("ctrlstep", tap))
    monkeypatch.setattr(bench, "isf", job("isf", kicks))
    monkeypatch.setattr(bench, "front", job("front", lambda *a: (runs, first, 2e-3 if a[-1] else None)))
    monkeypatch.setattr(bench, "ctrl", job("ctrl", gm))
    monkeypatch.setattr(bench, "gm_step", job("gmstep", lambda *a: {"gm_step_s": [0.0, 1e-9, 2e-9],
                                                                   "gm_step": [0.0, 0.6, 1.0], "trim": a[2]}))
    monkeypatch.setattr(bench, "comparator", job("cmp", 2.5e-3))


STEP_FIELDS = ("ctrl_delay_s", "ctrl_pole_hz", "kick_rad_per_c", "phase_rad", "step_v", "leak_tau_s", "kick_c",
               "gm_a_per_v", "gm_offset_v", "gm_vdiff_v", "gm_iout_a", "gm_step_s", "gm_step", "cmp_offset_v",
               "icell_a", "inl_cells", "rc_pole_hz", "window_s", "window_delay_s", "strobe_delay_s")
STEP_SHOWN = ("s_curve_zero_deg", "kick_lock_fc", "ctrl_pole_mhz", "ctrl_delay_ns", "ctrl_fit_rms_pct",
              "ctrl_step_mhz_per_ua", "ctrl_free_vctrl_v", "ctrl_free_f_ghz", "gm_offset_mv", "gm_curve_span_v",
              "gm_step_settle_ns")


def test_step_fields_hold_what_the_step_response_reads(bench, monkeypatch, tmp_path):
    calls = []
    fake_runs(bench, monkeypatch, calls)
    values, shown, errors = bench.step_fields(WHERE, tmp_path, 11, 25, 3.2e9)
    assert errors == []
    assert all(name in values for name in STEP_FIELDS)
    assert all(name in shown for name in STEP_SHOWN)
    assert "pden_residual_v" not in values
    assert values["gm_step"][-1] == 1.0 and values["trim"] == bench.LOOP_TRIM
    assert float(shown["s_curve_zero_deg"]) == pytest.approx(-8.0, abs=0.5)
    assert float(shown["ctrl_delay_ns"]) == pytest.approx(1.5)
    assert float(shown["ctrl_step_mhz_per_ua"]) == pytest.approx(17.6 / 16, rel=1e-3)
    assert float(shown["ctrl_free_f_ghz"]) == pytest.approx(3.2)
    assert float(shown["gm_offset_mv"]) == 1.0 and float(shown["gm_curve_span_v"]) == 0.1
    assert float(shown["gm_step_settle_ns"]) == 2.0
    # the runs at the loop's band and code, the detector at the ring's measured tap
    assert ("ctrlstep", (11, 25, 3.2e9)) in calls and ("isf", (11, 25, 3.2e9)) in calls
    front_args = next(args for name, args in calls if name == "front")
    assert front_args[1] == pytest.approx(3.2e9) and front_args[2] == 1.45 and front_args[3] is False


def test_step_fields_take_a_trim(bench, monkeypatch, tmp_path):
    fake_runs(bench, monkeypatch, [])
    values, _, _ = bench.step_fields(WHERE, tmp_path, 11, 25, 3.2e9, trim=9)
    assert values["trim"] == 9


def test_step_fields_report_a_failed_run_and_keep_the_rest(bench, monkeypatch, tmp_path):
    calls = []
    fake_runs(bench, monkeypatch, calls, failing=("ctrlstep",))
    values, shown, errors = bench.step_fields(WHERE, tmp_path, 11, 25, 3.2e9)
    assert len(errors) == 2 and errors[0].startswith("ctrlstep:") and errors[1].startswith("front:")
    assert "ctrl_pole_hz" not in values and "kick_rad_per_c" in values and "cmp_offset_v" in values
    assert "ctrl_pole_mhz" not in shown


# ---- stop rate of the ring decks
STOPPING = """
from pathlib import Path
if Path.cwd().name == "isf":
    sys.stderr.write("doAnalyses: TRAN:  Timestep too small; time = 5e-09, timestep = 1.25e-15: trouble with node \\"xring.xqst\\"\\n")
"""


def corner_env(monkeypatch, tmp_path, name="tt"):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
                       "SIGNOFF_CORNER": name, "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD25": "2.5",
                       "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(key, value)


def test_stop_rate_counts_every_run_and_each_stop(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, STOPPING))
    corner_env(monkeypatch, tmp_path)
    (tmp_path / "points.csv").write_text("# band, code\n3,9\n7,50\n")
    assert bench.stop_rate(["isf", str(tmp_path / "points.csv"), "--folder", str(tmp_path / "rate")]) == 0
    lines = (tmp_path / "rate" / "stops.csv").read_text().splitlines()[1:]
    assert len(lines) == 4
    assert sorted(line.split(",")[2] for line in lines) == ["isf", "isf", "isf_free", "isf_free"]
    stopped = [line for line in lines if ",stopped," in line]
    assert len(stopped) == 2 and all(",isf,4.80,stopped,xring.xqst,5e-09" in line for line in stopped)
    assert "stops = 2" in capsys.readouterr().out


def test_stop_rate_fails_on_a_missing_file_or_an_unknown_corner(bench, tmp_path, monkeypatch):
    corner_env(monkeypatch, tmp_path)
    assert bench.stop_rate(["ctrlstep", str(tmp_path / "absent.csv"), "--folder", str(tmp_path / "rate")]) == 1
    (tmp_path / "points.csv").write_text("3,9\n")
    corner_env(monkeypatch, tmp_path, name="nokit")
    assert bench.stop_rate(["ctrlstep", str(tmp_path / "points.csv"), "--folder", str(tmp_path / "rate")]) == 1


def test_the_curve_spans_the_detectors_whole_swing():
    # the TRIM 7 sweep runs from -VDD12 to +VDD12, so SP and SN reach both rails about VDD12 / 2
    deck = (ROOT / "benches" / "model" / "ctrl.sp").read_text()
    sweep = deck[deck.index("alter vtcode dc = 7"):deck.index("wrdata curve.txt")]
    assert "let span = vdd" in sweep and "let low = -span" in sweep
    assert re.search(r"(?m)^dc vdn \$&low \$&span 0\.01$", sweep)
