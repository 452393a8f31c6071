# ------------------------------------------------------------------------------------------------
# test_duty_split.py: the ringdrv record split at its band switch
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "ringdrv"))
import duty  # noqa: E402

AMPLITUDE = 0.15
CYCLES = 14
STEPS = 60


def expected(offset):
    return 100 * (0.5 + math.asin(offset / AMPLITUDE) / math.pi)


def segment(start, rate, offset):
    time = start + np.arange(1, CYCLES * STEPS + 1) / (rate * STEPS)
    return time, offset + AMPLITUDE * np.sin(2 * math.pi * rate * (time - start) + 0.3)


def run_folder(path, offset_3g2, offset_1g6, log=True):
    first_time, first = segment(-1 / (3.2e9 * STEPS), 3.2e9, offset_3g2)
    switch = first_time[-1] + 0.5 / (3.2e9 * STEPS)
    second_time, second = segment(switch, 1.6e9, offset_1g6)
    time = np.concatenate([first_time, second_time])
    pad = np.concatenate([first, second])
    lines = [" time vpad vbuf vring"] + [f" {t:.10e} {v:.10e} {v:.10e} {v:.10e}" for t, v in zip(time, pad)]
    (path / "ringdrv.txt").write_text("\n".join(lines) + "\n")
    if log is None:
        return path
    text = "ngspice_cpu_min = 0.5\n"
    text += f"ringdrv_switch_s = {switch:.6e}\n" if log is True else log
    (path / "run.log").write_text(text)
    return path


def figures(capsys):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


# ------------------------------------------------------------------------------------------------
# one record, two rates
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_3g2, offset_1g6, worst", [(0.006, -0.002, "3g2"), (0.002, -0.009, "1g6")])
def test_each_rate_reads_its_own_part(tmp_path, capsys, offset_3g2, offset_1g6, worst):
    duty.main(run_folder(tmp_path, offset_3g2, offset_1g6))
    found = figures(capsys)
    assert found["duty_3g2_pct"] == pytest.approx(expected(offset_3g2), abs=0.05)
    assert found["duty_1g6_pct"] == pytest.approx(expected(offset_1g6), abs=0.05)
    assert found["f_3g2_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert found["f_1g6_ghz"] == pytest.approx(1.6, rel=1e-3)
    assert found["pad_mean_3g2_mv"] == pytest.approx(1e3 * offset_3g2, abs=0.02)
    assert found["pad_mean_1g6_mv"] == pytest.approx(1e3 * offset_1g6, abs=0.02)
    assert found["duty_pct"] == found[f"duty_{worst}_pct"]


def test_split_keeps_the_switch_on_the_second_part():
    record = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "vpad": np.array([5.0, 6.0, 7.0, 8.0])}
    parts = duty.split(record, 2.0)
    assert list(parts["3g2"]["time"]) == [0.0, 1.0]
    assert list(parts["1g6"]["vpad"]) == [7.0, 8.0]


def test_missing_switch_line_fails(tmp_path):
    with pytest.raises(duty.RecordError, match="ringdrv_switch_s"):
        duty.main(run_folder(tmp_path, 0.0, 0.0, log="no switch here\n"))


def test_switch_outside_the_record_fails(tmp_path):
    with pytest.raises(duty.RecordError, match="outside the record"):
        duty.main(run_folder(tmp_path, 0.0, 0.0, log="ringdrv_switch_s = 1e-6\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(duty.RecordError, match="no ngspice log"):
        duty.main(run_folder(tmp_path, 0.0, 0.0, log=None))
