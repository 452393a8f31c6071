#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# reset.py: Icarus reset test of ctrl
# ------------------------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "benches/logic/reset_tb.sv", ROOT / "rtl/ctrl.sv", ROOT / "rtl/ctrl_integral.sv"]


def fail(message):
    print(f"reset: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for source in SOURCES:
        if not source.is_file():
            fail(f"missing source {source}")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / "reset.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "reset_tb",
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}:\n" + run.stdout[-2000:] + run.stderr[-2000:])

    found = dict(re.findall(r"^(samples|unknown_outputs) = (\d+)$", run.stdout, re.M))
    if set(found) != {"samples", "unknown_outputs"} or int(found["samples"]) == 0:
        fail("the testbench printed no result:\n" + run.stdout[-2000:])
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"samples = {int(found['samples'])}")
    print(f"unknown_outputs = {int(found['unknown_outputs'])}")
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.4f}")


if __name__ == "__main__":
    main()
