#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loopfig.py: loop bench figures from edge times
# ------------------------------------------------------------------------------------------------
import math
import sys

import numpy as np

COUNT_CYCLES = 20
PULL_DECISIONS = 16


def _series(name, values, least=1):
    """A 1-D float array with no NaN and at least `least` entries."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D series, got shape {array.shape}")
    if len(array) < least:
        raise ValueError(f"{name}: {len(array)} values, at least {least} are needed")
    if not np.isfinite(array).all():
        raise ValueError(f"{name}: NaN or infinite values")
    return array


def _edges(name, values, least=1):
    """Edge times: a series that rises strictly."""
    array = _series(name, values, least)
    if len(array) > 1 and (np.diff(array) <= 0).any():
        raise ValueError(f"{name}: edge times do not rise strictly")
    return array


# ------------------------------------------------------------------------------------------------
# Edges and ring phase
# ------------------------------------------------------------------------------------------------

def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level, interpolated linearly between samples."""
    # a simulator may repeat a time point at a breakpoint, so equal times are allowed
    t = _series("time", t, 2)
    if (np.diff(t) < 0).any():
        raise ValueError("time: the time points fall back")
    v = _series("signal", v, 2)
    if len(v) != len(t):
        raise ValueError(f"{len(t)} time points against {len(v)} signal values")
    v = v - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def ring_phase(ref_edges, ring_edges):
    """Phase in degrees (-180..180) of the ring crossing nearest each reference edge, against the
    local ring period. Positive when the crossing comes after the edge (ring late). An edge with no
    ring crossing on both sides reads NaN."""
    ref_edges = _series("reference edges", ref_edges)
    ring_edges = _edges("ring edges", ring_edges, 3)
    phases = []
    for t in ref_edges:
        k = np.searchsorted(ring_edges, t)
        if k < 1 or k >= len(ring_edges) - 1:
            phases.append(math.nan)
            continue

        # two periods around the edge, so that a drifting ring is read at its own rate
        period = (ring_edges[k + 1] - ring_edges[k - 1]) / 2
        after = ring_edges[k] - t
        before = t - ring_edges[k - 1]
        lag = after if after <= before else -before
        phases.append(360.0 * lag / period)
    return np.array(phases)


def wrap(deg):
    deg = np.asarray(deg, dtype=float)
    if deg.size == 0 or not np.isfinite(deg).all():
        raise ValueError("phase: empty, NaN or infinite")
    return (deg + 180.0) % 360.0 - 180.0


def unwrap_deg(deg):
    deg = _series("phase", deg)
    return np.degrees(np.unwrap(np.radians(deg)))


# ------------------------------------------------------------------------------------------------
# Count, spur and integral pull
# ------------------------------------------------------------------------------------------------

def count_error(ref_edges, div_edges, cycles=COUNT_CYCLES):
    """cycles Tref over the mean DIV period, less cycles, over the last `cycles` reference cycles."""
    ref_edges = _edges("reference edges", ref_edges, cycles + 1)
    div_edges = _edges("DIV edges", div_edges)
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    tref = (stop - start) / cycles
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if len(inside) < 3:
        raise ValueError(f"only {len(inside)} DIV edges in the last {cycles} reference cycles")
    n = np.arange(len(inside))
    tdiv = np.polyfit(n, inside, 1)[0]
    return cycles * tref / tdiv - cycles


def spur_dbc(ring_edges, fref, start, stop):
    """Reference spur in dBc, and the peak phase modulation in rad, from the ring's crossings
    between start and stop: a sine at fref fitted to their deviation from a straight line."""
    e = _edges("ring edges", ring_edges)
    if not fref > 0 or not stop > start:
        raise ValueError(f"spur window {start} to {stop} s at fref {fref} Hz")
    e = e[(e >= start) & (e <= stop)]
    if len(e) < 64:
        raise ValueError(f"only {len(e)} ring crossings in the spur window")

    n = np.arange(len(e))
    line = np.polyfit(n, e, 1)
    period = line[0]
    phi = 2 * math.pi * (e - np.polyval(line, n)) / period

    w = 2 * math.pi * fref
    basis = np.column_stack([np.sin(w * e), np.cos(w * e), np.ones_like(e)])
    coef, *_ = np.linalg.lstsq(basis, phi, rcond=None)
    peak = math.hypot(coef[0], coef[1])
    return 20 * math.log10(max(peak, 1e-12) / 2), peak


def integral_pull_pct(decisions, cancel_up):
    """Net accumulator movement towards cancelling a frequency offset over the last 16 decisions,
    in percent of 16 KI: healthy about 100, dead 0, inverted -100. decisions are the comparator's
    as the logic takes them at each reference edge (1 steps +KI and speeds the ring up, 0 steps
    -KI); cancel_up is True where the ring started slow."""
    if not isinstance(cancel_up, (bool, np.bool_)):
        raise TypeError(f"cancel_up must be True or False, got {cancel_up!r}")
    decisions = _series("decisions", decisions, PULL_DECISIONS)
    if not np.isin(decisions, (0.0, 1.0)).all():
        raise ValueError("decisions: values other than 0 and 1")

    last = decisions[-PULL_DECISIONS:]
    ups = int(last.sum())
    downs = PULL_DECISIONS - ups
    sign = 1 if cancel_up else -1
    return 100.0 * sign * (ups - downs) / PULL_DECISIONS


# ------------------------------------------------------------------------------------------------
# Recorded cases
# ------------------------------------------------------------------------------------------------

def read_case(path):
    """Lines 'ref,TIME' and 'div,TIME' in seconds; '#' starts a comment."""
    ref, div = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            kind, _, value = line.partition(",")
            if kind not in ("ref", "div"):
                raise ValueError(f"{path}:{number}: unknown edge kind '{kind}'")
            try:
                time = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{value}' is not a time") from None
            if not math.isfinite(time):
                raise ValueError(f"{path}:{number}: '{value}' is not a time")
            (ref if kind == "ref" else div).append(time)
    if not ref or not div:
        raise ValueError(f"{path}: {len(ref)} reference and {len(div)} DIV edges, both are needed")
    return np.array(sorted(ref)), np.array(sorted(div))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: loopfig.py CASE.csv")
    ref, div = read_case(sys.argv[1])
    print(f"count_err = {count_error(ref, div):.4f}")
