# Model bench: at ss_hot every model row failed with the bench

## What failed

The model bench at ss_hot (signoff sim, 2026-12-21, schematic) ran every deck and the fit, but
the model does not lock there, so handover, bandwidth, peaking, hold, PDEN step and jitter could
not be taken. The model then exited 1, the bench passed that on, and signoff counted every model
row at ss_hot as not measured, the wrong-harmonic row among them, which the run had measured (0).

## Cause

`python3 -m model` returned the same status for a figure it could not take as for a crash.

## Fix

The model prints such a figure as nan and exits with its own status (3). The bench passes the
printed figures to signoff and exits 0 on that status alone, so signoff fails each nan row by
itself and judges the rest. Any other failure still fails the bench. In the clean-clone run of
commit 2939f51 the harmonic row read 0 at ss_hot, and the nan rows failed on the pending list.
