# Loop bench: the reference receiver's first edges

## What failed

In the loop bench at tt (run settle, 2026-12-20, schematic) the ring's phase at REF jumped by about
140 degrees between the first and the second sampling edge in every run, settling or transistor,
and then drifted slowly. The jump came from the measurement, not the ring.

## Cause

REFIN started at 0 V, so refrx's input coupling capacitor held the charge of a stopped clock. Its
first edge crossed 119 ps earlier than the later ones, and the receiver's delay then drifted from
76 to 184 ps over 35 cycles as the 100 kohm self-bias recharged the 1 pF capacitor.

## Fix

The reference source sits at its mean (VDD12 / 2) until its first edge, as a clock that has been
running would leave the capacitor. The first edge is not a sampling edge: PDEN rises 5 ns after it
and the detector samples from the second edge on. The preset run measures the receiver's delay at
every edge from the second on; its spread is now 0.35 ps at tt and 1.2 ps at ff_cold (clean-clone
signoff run, 2026-12-20).
