#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py: cocotb bench of ctrl around the plant model
# ------------------------------------------------------------------------------------------------
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/ctrl.sv", ROOT / "rtl/ctrl_integral.sv"]
CASES = ROOT / "benches/logic/ctrl_cases.py"
PARAMS = ROOT / "tests/cases/model_params_tt.json"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of ctrl around the plant model")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding ctrl.sv and ctrl_integral.sv")
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--cases", default="", help="comma-separated case names (all when empty)")
    args = parser.parse_args()

    sources = [args.rtl / "ctrl.sv", args.rtl / "ctrl_integral.sv"]
    for path in sources + [CASES, args.params]:
        if not path.is_file():
            fail(f"missing file {path}")
    for tool in ("iverilog", "vvp", "cocotb-config"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    results = work / "ctrl_results.jsonl"
    results.unlink(missing_ok=True)

    libs = subprocess.run(["cocotb-config", "--lib-dir"], capture_output=True, text=True).stdout.strip()
    vpi = subprocess.run(["cocotb-config", "--lib-name-path", "vpi", "icarus"],
                         capture_output=True, text=True).stdout.strip()
    if not libs or not vpi:
        fail("cocotb-config gave no library path")

    vvp = work / "ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "ctrl", *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog failed:\n" + build.stdout + build.stderr)

    env = dict(os.environ)
    env.update({"COCOTB_TEST_MODULES": "ctrl_cases", "TOPLEVEL": "ctrl", "COCOTB_TOPLEVEL": "ctrl",
                "TOPLEVEL_LANG": "verilog", "COCOTB_RANDOM_SEED": "1",
                "PYTHONPATH": os.pathsep.join([str(ROOT / "benches/logic"), str(ROOT),
                                               env.get("PYTHONPATH", "")]),
                "CTRL_PARAMS": str(args.params), "CTRL_RESULTS": str(results),
                "COCOTB_RESULTS_FILE": str(work / "results.xml"),
                "COCOTB_LOG_LEVEL": "WARNING", "PYGPI_PYTHON_BIN": sys.executable})
    if args.cases:
        env["COCOTB_TEST_FILTER"] = r"\.(" + "|".join(args.cases.split(",")) + ")$"
    run = subprocess.run(["vvp", "-M", str(Path(vpi).parent), "-m", Path(vpi).name, str(vvp)], env=env, capture_output=True, text=True, cwd=work)
    (work / "cocotb.log").write_text(run.stdout + run.stderr)

    if not results.is_file():
        fail("no case ran:\n" + (run.stdout + run.stderr)[-3000:])
    rows = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if not rows:
        fail("no case ran:\n" + (run.stdout + run.stderr)[-3000:])
    for row in rows:
        print(f"{row['case']:<28} {'pass' if row['passed'] else 'FAIL'}  {json.dumps(row['detail'])}")

    # a test that ended without recording its case counts as failed
    xml = (work / "results.xml").read_text() if (work / "results.xml").is_file() else ""
    crashed = xml.count("<failure") + xml.count("<error")
    recorded_failures = sum(not row["passed"] for row in rows)
    tests_failed = {row["case"] for row in rows if not row["passed"]}
    failures = max(recorded_failures, crashed) if tests_failed or crashed else 0

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    main()
