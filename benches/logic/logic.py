#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py: ctrl's reset test and cocotb cases around the plant
# ------------------------------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/ctrl.sv", ROOT / "rtl/ctrl_integral.sv"]
CASES = ROOT / "benches/logic/ctrl_cases.py"
RESET = ROOT / "benches/logic/reset.py"
RESET_BENCH = ROOT / "benches/logic/reset_tb.sv"
PARAMS = ROOT / "tests/cases/model_params_tt.json"


class CantRun(Exception):
    pass


def run(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, **options)
    except OSError as error:
        raise CantRun(f"{command[0]} did not start: {error}")


# ================================================================================================
# Icarus reset test
# ================================================================================================
def reset_test(work):
    """unknown_outputs and samples of the reset test."""
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    result = run([sys.executable, str(RESET)], env=env, cwd=ROOT)
    (work / "reset_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CantRun(f"reset test exited with {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return reset_result(result.stdout)


def reset_result(text):
    """unknown_outputs and samples from the reset test's output."""
    found = dict(re.findall(r"^(samples|unknown_outputs) = (\d+)$", text, re.M))
    if set(found) != {"samples", "unknown_outputs"} or int(found["samples"]) == 0:
        raise CantRun("reset test printed no result:\n" + text[-2000:])
    return int(found["unknown_outputs"]), int(found["samples"])


# ================================================================================================
# cocotb cases
# ================================================================================================
def cocotb_cases(work, params, selected):
    """Recorded case rows; a test that ended without recording its case can't be judged."""
    results = work / "ctrl_results.jsonl"
    xml = work / "results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)

    libs = run(["cocotb-config", "--lib-dir"]).stdout.strip()
    vpi = run(["cocotb-config", "--lib-name-path", "vpi", "icarus"]).stdout.strip()
    if not libs or not vpi:
        raise CantRun("cocotb-config gave no library path")

    vvp = work / "ctrl.vvp"
    build = run(["iverilog", "-g2012", "-o", str(vvp), "-s", "ctrl", *map(str, SOURCES)])
    if build.returncode != 0:
        raise CantRun("iverilog failed:\n" + build.stdout + build.stderr)

    env = dict(os.environ)
    env.update({"COCOTB_TEST_MODULES": "ctrl_cases", "TOPLEVEL": "ctrl", "COCOTB_TOPLEVEL": "ctrl",
                "TOPLEVEL_LANG": "verilog", "COCOTB_RANDOM_SEED": "1",
                "PYTHONPATH": os.pathsep.join([str(ROOT / "benches/logic"), str(ROOT),
                                               env.get("PYTHONPATH", "")]),
                "CTRL_PARAMS": str(params), "CTRL_RESULTS": str(results),
                "COCOTB_RESULTS_FILE": str(xml),
                "COCOTB_LOG_LEVEL": "WARNING", "PYGPI_PYTHON_BIN": sys.executable})
    if selected:
        env["COCOTB_TEST_FILTER"] = r"\.(" + "|".join(selected) + ")$"
    simulation = run(["vvp", "-M", str(Path(vpi).parent), "-m", Path(vpi).name, str(vvp)],
                     env=env, cwd=work)
    log = simulation.stdout + simulation.stderr
    (work / "cocotb.log").write_text(log)
    if simulation.returncode != 0:
        raise CantRun(f"vvp exited with {simulation.returncode}:\n{log[-3000:]}")

    # every test of the module, or of the selection, ran and ended
    expected = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", CASES.read_text(), re.M)
    if selected:
        expected = [name for name in expected if name in selected]
    if not xml.is_file():
        raise CantRun("cocotb wrote no results:\n" + log[-3000:])
    try:
        return judge(expected, xml.read_text(), results.read_text() if results.is_file() else "")
    except CantRun as error:
        raise CantRun(f"{error}\n{log[-3000:]}")


def judge(expected, xml_text, rows_text):
    """Case rows, once every expected test has ended by passing or by its own assertion."""
    if not expected:
        raise CantRun("no test selected")
    try:
        tests = {case.get("name"): case.find("failure")
                 for case in ElementTree.fromstring(xml_text).iter("testcase")}
        rows = [json.loads(line) for line in rows_text.splitlines() if line.strip()]
        failing = sum(not row["passed"] for row in rows)
    except (ElementTree.ParseError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CantRun(f"results unreadable: {error}")
    missing = [name for name in expected if name not in tests]
    if missing:
        raise CantRun(f"tests that did not run: {', '.join(missing)}")

    # A case fails by its assertion after recording itself; any other ending is a crash.
    failed = {name: failure for name, failure in tests.items() if failure is not None}
    crashed = [name for name, failure in failed.items() if failure.get("error_type") != "AssertionError"]
    if crashed:
        raise CantRun(f"tests that crashed: {', '.join(crashed)}")
    if failing < len(failed):
        raise CantRun("a test failed without recording a failing case")
    if not rows:
        raise CantRun("no case recorded")
    return rows


# ================================================================================================
# main
# ================================================================================================
def main():
    parser = argparse.ArgumentParser(description="ctrl's reset test and cocotb cases around the plant")
    parser.add_argument("--params", type=Path, default=PARAMS, help="plant parameters (JSON)")
    parser.add_argument("--cases", default="", help="comma-separated cocotb tests (all when empty)")
    args = parser.parse_args()
    selected = [name for name in args.cases.split(",") if name]

    try:
        for path in SOURCES + [CASES, RESET, RESET_BENCH, args.params]:
            if not path.is_file():
                raise CantRun(f"missing file {path}")
        for tool in ("iverilog", "vvp", "cocotb-config"):
            if shutil.which(tool) is None:
                raise CantRun(f"{tool} not found")

        work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
        (work / "reset").mkdir(parents=True, exist_ok=True)
        unknown, samples = reset_test(work / "reset")
        rows = cocotb_cases(work, args.params, selected)
    except CantRun as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    for row in rows:
        print(f"{row['case']:<28} {'pass' if row['passed'] else 'FAIL'}  {json.dumps(row['detail'])}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"samples = {samples}")
    print(f"cases = {len(rows)}")
    print(f"failures = {sum(not row['passed'] for row in rows)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.3f}")


if __name__ == "__main__":
    main()
