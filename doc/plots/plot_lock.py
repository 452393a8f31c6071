#!/usr/bin/env python3
"""Makes doc/plots/lock_tt.png from the loop bench's trace (trace.npz in its run folder): ring
phase at the reference edges, the sampled differential voltage SP - SN, and the integral DAC code,
against time. Usage: plot_lock.py TRACE.npz OUT.png [TITLE]"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

trace = np.load(sys.argv[1])
fig, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
axes[0].plot(trace["ref_edges"] * 1e9, trace["phase"] - trace["phase"][-20:].mean(), "o-", ms=3)
axes[0].set_ylabel("ring phase at REF\n(deg, from lock)")
axes[0].axhline(0, color="grey", lw=0.5)
axes[1].plot(trace["t"] * 1e9, trace["sdiff"] * 1e3, lw=0.6)
axes[1].set_ylabel("SP - SN (mV)")
axes[2].plot(trace["t"] * 1e9, trace["code"], lw=0.8)
axes[2].set_ylabel("DAC cells on")
axes[2].set_xlabel("time (ns)")
fig.suptitle(sys.argv[3] if len(sys.argv) > 3 else "Tarcs loop, N = 32, 3.2 GHz, tt (schematic): bench loop", fontsize=10)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80)
