#!/usr/bin/env python3
"""Makes doc/plots/tuning_tt.png from the ring bench's tuning.csv (band, f at code 0, f at code 63):
each band's span from DAC code 0 to 63. Usage: plot_tuning.py TUNING.csv OUT.png"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

data = np.loadtxt(sys.argv[1], delimiter=",", comments="#")
fig, ax = plt.subplots(figsize=(7, 4))
for band, f0, f63 in data:
    ax.plot([band, band], [f0 / 1e9, f63 / 1e9], lw=4, solid_capstyle="butt")
ax.axhline(1.6, color="grey", ls="--", lw=0.8)
ax.axhline(3.2, color="grey", ls="--", lw=0.8)
ax.set_xlabel("band B (0 fastest)")
ax.set_ylabel("ring frequency (GHz), DAC code 0 to 63")
ax.set_title("Tarcs ring tuning, all 32 bands, tt (schematic): bench ring")
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80)
