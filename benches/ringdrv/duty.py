#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# duty.py: pad duty, frequency and swing from ringdrv records
# ------------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

RATES = {"3g2": 3.2e9, "1g6": 1.6e9}
CYCLES = 4                  # whole cycles measured, the last of the record; even, so the first div2's f/2 pull cancels
SETTLE = 3.0                # periods from the start-up kick before them: the start-up has died out after 2.5
SIGNALS = ("vpad", "vbuf", "vring", "isink")


class RecordError(Exception):
    pass


# ---- records -------------------------------------------------------------------------------------
def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record (did the deck's transient run?)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: empty")
    names = lines[0].split()
    if names[:1] != ["time"] or not set(SIGNALS) <= set(names):
        raise RecordError(f"{path}: header {lines[0].strip()!r} lacks time, {', '.join(SIGNALS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: {table.shape} values under {len(names)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time not increasing, or a value not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# ---- measures ------------------------------------------------------------------------------------
def crossings(time, value):
    """Zero crossings, linearly interpolated: (times, rising flags)."""
    value = np.asarray(value, dtype=float)
    sign = value >= 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), v1 > v0


def duty(time, value, cycles=CYCLES, settle=SETTLE):
    """(duty in %, frequency in Hz, peak-to-peak) over the last `cycles` whole cycles, rising
    crossing to rising crossing, which must start at least `settle` of their periods after t = 0."""
    times, rising = crossings(time, value)
    rises = np.nonzero(rising)[0]
    if len(rises) < cycles + 1:
        raise RecordError(f"{len(rises)} rising crossings, {cycles + 1} needed")
    first, last = rises[-cycles - 1], rises[-1]
    high = times[first + 1:last:2] - times[first:last:2]
    span = times[last] - times[first]
    periods = np.diff(times[first:last + 1:2])
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise RecordError(f"periods of {', '.join(f'{p * 1e12:.1f}' for p in periods)} ps: the waveform is not a clean clock")
    if times[first] - time[0] < settle * span / cycles:
        raise RecordError(f"the last {cycles} cycles start at {times[first]:.4g} s, within {settle} periods of the start")
    window = (time >= times[first]) & (time <= times[last])
    return 100 * high.sum() / span, cycles / span, value[window].max() - value[window].min()


def drift(time, value, cycles=CYCLES, settle=SETTLE):
    """Duty over the last `cycles` whole cycles less that over the `cycles` before them, in points:
    how far the duty loop still moves the duty."""
    times, rising = crossings(time, value)
    rises = np.nonzero(rising)[0]
    if len(rises) < 2 * cycles + 1:
        raise RecordError(f"{len(rises)} rising crossings, {2 * cycles + 1} needed for the drift")
    end = times[rises[-cycles - 1]]
    period = (times[rises[-1]] - end) / cycles
    early = time <= end + period / 4
    return duty(time, value, cycles, settle)[0] - duty(time[early], value[early], cycles, settle)[0]


def mean(time, value, cycles=CYCLES, clock=None):
    """Time average of value over the last `cycles` whole cycles of clock (value itself where none),
    rising crossing to rising crossing: the offset that the duty loop leaves at the pads, or CTRL's
    sink over the cycles that the duty is read on."""
    times, rising = crossings(time, value if clock is None else clock)
    rises = np.nonzero(rising)[0]
    if len(rises) < cycles + 1:
        raise RecordError(f"{len(rises)} rising crossings, {cycles + 1} needed")
    grid = np.linspace(times[rises[-cycles - 1]], times[rises[-1]], 400 * cycles + 1)
    return float(np.mean(np.interp(grid, time, value)[:-1]))


def worst(duties):
    """The duty furthest from 50%."""
    return max(duties, key=lambda percent: abs(percent - 50))


# ---- bench ---------------------------------------------------------------------------------------
def figures(folder):
    """[(name, printed value)] of a run folder's two records."""
    folder = Path(folder)
    found, pads = [], []
    for name, target in RATES.items():
        record = read_record(folder / f"ringdrv_{name}.txt")
        time = record["time"]
        pad, frequency, swing = duty(time, record["vpad"])
        if abs(frequency / target - 1) > 0.1:
            raise RecordError(f"{name}: ran at {frequency / 1e9:.4f} GHz, more than 10% from {target / 1e9:.1f}")
        buffer = duty(time, record["vbuf"])[0]
        ring = duty(time, record["vring"])[0]
        moving = drift(time, record["vpad"])
        offset = mean(time, record["vpad"])
        sink = mean(time, record["isink"], clock=record["vpad"])
        pads.append(pad)
        found += [(f"duty_{name}_pct", f"{pad:.3f}"), (f"f_{name}_ghz", f"{frequency / 1e9:.4f}"),
                  (f"swing_{name}_mvppd", f"{1e3 * swing:.1f}"), (f"duty_buffer_{name}_pct", f"{buffer:.3f}"),
                  (f"duty_ring_{name}_pct", f"{ring:.3f}"), (f"duty_drift_{name}_pct", f"{moving:.3f}"),
                  (f"pad_mean_{name}_mv", f"{1e3 * offset:.3f}"), (f"sink_{name}_ua", f"{1e6 * sink:.2f}")]
    swings = [float(value) for key, value in found if key.startswith("swing_")]
    found += [("duty_pct", f"{worst(pads):.3f}"), ("swing_mvppd", f"{min(swings):.1f}")]
    return found


def main(folder):
    for key, value in figures(folder):
        print(f"{key} = {value}")


if __name__ == "__main__":
    where = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("duty.py: give a ringdrv run folder", file=sys.stderr)
        sys.exit(2)
    try:
        main(where)
    except RecordError as error:
        print(f"ringdrv failed: {error}", file=sys.stderr)
        sys.exit(1)
