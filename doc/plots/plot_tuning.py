#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_tuning.py: ring tuning curves from the ring bench's tuning.csv
# ------------------------------------------------------------------------------------------------
# Usage: plot_tuning.py TUNING.csv OUT.png [CORNER]
# Each band's span from DAC code 0 to 63, with its mid-code point where the bench measured one.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RATES = (1.6, 2.0, 2.4, 2.8, 3.2)

if len(sys.argv) < 3:
    sys.exit("usage: plot_tuning.py TUNING.csv OUT.png [CORNER]")
corner = sys.argv[3] if len(sys.argv) > 3 else "tt"
data = np.loadtxt(sys.argv[1], delimiter=",", comments="#", usecols=(0, 1, 2), ndmin=2)
curves = {}
for band, code, f in data:
    curves.setdefault(int(band), {})[int(code)] = f / 1e9
missing = [band for band in range(64) if not {0, 63} <= set(curves.get(band, {}))]
if missing:
    sys.exit(f"{sys.argv[1]}: bands {missing} lack code 0 or 63")

fig, ax = plt.subplots(figsize=(8, 4))
for band in range(64):
    ax.plot([band, band], [curves[band][0], curves[band][63]], color="tab:blue", lw=3, solid_capstyle="butt")
    if 32 in curves[band]:
        ax.plot(band, curves[band][32], "_", color="black", ms=5)
for rate in RATES:
    ax.axhline(rate, color="grey", ls="--", lw=0.7)
ax.set_xlabel("band B (0 fastest)")
ax.set_ylabel("ring frequency (GHz), DAC code 0 to 63")
ax.set_title(f"Tarcs ring tuning, 64 bands, {corner} (schematic): bench ring")
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=80)
