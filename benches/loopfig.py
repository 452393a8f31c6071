"""Figures of the loop bench, from the edge times of a transient run.

The loop bench (benches/loop.py) writes the run's waveforms; these functions turn them into the
figures that the specification's rows judge. They work on edge times only:

- ring phase at each reference edge: the time from the edge to the ring's nearest rising zero
  crossing (P1 - N1), as a share of the local ring period, in degrees;
- start_err_deg: that phase at the first sampling edge, less the mean locked phase (the last 20
  reference cycles), wrapped to +/-180;
- wander_deg: the phase's peak-to-peak over the last 20 reference cycles;
- count_err: 20 Tref over the mean DIV period, less 20, both periods from edge times (a
  neighbouring harmonic at N = 32 reads 0.625, design-review R11);
- spur_dbc: the ring's phase modulation at the reference rate, from its zero crossings in lock
  (fitted sine at fref on the crossings' deviation from a straight line), as 20 log10(phi_p / 2).

Run as a script on a recorded case (a CSV of edge times) it prints count_err alone:
    python3 benches/loopfig.py tests/cases/neighbour_harmonic.csv
"""
import math
import sys

import numpy as np


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (linear interpolation between samples)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def ring_phase(ref_edges, ring_edges):
    """Phase (degrees, -180..180) of the ring's nearest rising crossing after each reference edge,
    taken against the local ring period. Positive: the crossing comes after the edge (ring late)."""
    ring_edges = np.asarray(ring_edges)
    phases = []
    for t in ref_edges:
        k = np.searchsorted(ring_edges, t)
        if k < 1 or k >= len(ring_edges) - 1:
            phases.append(math.nan)
            continue
        period = ring_edges[k + 1] - ring_edges[k - 1]
        period = period / 2
        after = ring_edges[k] - t
        before = t - ring_edges[k - 1]
        lag = after if after <= before else -before
        phases.append(360.0 * lag / period)
    return np.array(phases)


def wrap(deg):
    return (np.asarray(deg) + 180.0) % 360.0 - 180.0


def unwrap_deg(deg):
    return np.degrees(np.unwrap(np.radians(np.asarray(deg))))


def count_error(ref_edges, div_edges, cycles=20):
    """20 Tref over the mean DIV period, less 20, over the last `cycles` reference cycles."""
    ref_edges = np.asarray(ref_edges)
    div_edges = np.asarray(div_edges)
    if len(ref_edges) < cycles + 1:
        raise ValueError(f"only {len(ref_edges)} reference edges; {cycles + 1} are needed")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    tref = (stop - start) / cycles
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if len(inside) < 3:
        raise ValueError(f"only {len(inside)} DIV edges in the last {cycles} reference cycles")
    n = np.arange(len(inside))
    tdiv = np.polyfit(n, inside, 1)[0]
    return cycles * tref / tdiv - cycles


def spur_dbc(ring_edges, fref, start, stop):
    """Reference spur from the phase modulation of the ring's rising crossings between start and stop."""
    e = np.asarray(ring_edges)
    e = e[(e >= start) & (e <= stop)]
    if len(e) < 64:
        raise ValueError(f"only {len(e)} ring crossings in the spur window")
    n = np.arange(len(e))
    period = np.polyfit(n, e, 1)[0]
    dev = e - np.polyval(np.polyfit(n, e, 1), n)           # timing deviation (s)
    phi = 2 * math.pi * dev / period                         # phase deviation (rad)
    w = 2 * math.pi * fref
    basis = np.column_stack([np.sin(w * e), np.cos(w * e), np.ones_like(e)])
    coef, *_ = np.linalg.lstsq(basis, phi, rcond=None)
    peak = math.hypot(coef[0], coef[1])
    return 20 * math.log10(max(peak, 1e-12) / 2), peak


def read_case(path):
    """A recorded case: lines 'ref,<time>' and 'div,<time>' (seconds); '#' starts a comment."""
    ref, div = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            kind, _, value = line.partition(",")
            if kind not in ("ref", "div"):
                raise ValueError(f"{path}:{number}: unknown edge kind '{kind}'")
            (ref if kind == "ref" else div).append(float(value))
    return np.array(sorted(ref)), np.array(sorted(div))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: loopfig.py CASE.csv")
    ref, div = read_case(sys.argv[1])
    print(f"count_err = {count_error(ref, div):.4f}")
