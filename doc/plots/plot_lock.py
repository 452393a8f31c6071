#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_lock.py: lock plot from the loop bench's settling run
# ------------------------------------------------------------------------------------------------
"""Usage: plot_lock.py TRACE.npz OUT.png [TITLE]. TRACE.npz is trace.npz in the loop bench's run
folder (settle): ring phase at the reference edges, SP - SN and the DAC code against time."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if len(sys.argv) < 3:
    sys.exit("usage: plot_lock.py TRACE.npz OUT.png [TITLE]")
try:
    trace = np.load(sys.argv[1])
    edges, phase, t, sdiff, code = (trace[key] for key in ("ref_edges", "phase", "t", "sdiff", "code"))
except (OSError, KeyError, ValueError) as error:
    sys.exit(f"plot_lock.py: no lock trace in {sys.argv[1]}: {error}")
if len(phase) < 20:
    sys.exit(f"plot_lock.py: {len(phase)} reference edges in {sys.argv[1]}, at least 20 are needed")

fig, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
axes[0].plot(edges * 1e9, phase - phase[-20:].mean(), "o-", ms=3)
axes[0].set_ylabel("ring phase at REF\n(deg, from lock)")
axes[0].axhline(0, color="grey", lw=0.5)
axes[1].plot(t * 1e9, sdiff * 1e3, lw=0.6)
axes[1].set_ylabel("SP - SN (mV)")
axes[2].plot(t * 1e9, code, lw=0.8)
axes[2].set_ylabel("DAC cells on")
axes[2].set_xlabel("time (ns)")
fig.suptitle(sys.argv[3] if len(sys.argv) > 3 else "Tarcs loop, N = 32, 3.2 GHz, tt (schematic): bench loop", fontsize=10)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80)
