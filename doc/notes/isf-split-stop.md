# Impulse-sensitivity deck: a split into two processes stopped

## What failed

The model bench's impulse-sensitivity deck runs its free and kicked transients one after the
other in one ngspice session, about 9 CPU-minutes a corner. Run as two processes side by side (one
transient each, to halve the bench's wall time), the kicked run stopped with 'timestep too small'
at 38.5 ns in xring.xqst at tt, at the deck's fixed 6 ps step (scratch run, band 9, code 32,
2026-12-21, schematic).

## Cause

Not found. A kicked run in a session of its own takes a different numerical path from the second
transient of the shared session, and the HBT decks' stops move with any such change
(doc/notes/ring-step-choice.md).

## Fix

None kept: the deck stays one session, as before. Halving its wall time needs a stop rate over
the deck's points at a step chosen for the split form.

## Since (2026-12-23)

The kick deck no longer carries the CTRL step, which moved to benches/model/ctrlstep.sp, and its
runs take idac's static cells merged at 4.8 ps at tt and 6 ps at ss_hot and ff_cold, with no stop
in 24 runs a corner (doc/notes/model-step-choice.md).
