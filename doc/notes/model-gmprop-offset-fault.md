# Model bench: gmprop's offset unreadable under the copy-ratio fault

## Failure

In the clean-clone run of .ci/run of commit 14b8039 (2026-12-23, schematic) the copy-ratio fault
(tests/faults/gmprop_copy_ratio.patch, the output mirror drawn three times over) was not caught.
Its model bench stopped at every corner with "the TRIM 0 and 15 curves cross 0 times, once
expected", so bw_max had no value, and signoff counts a row without a value as not moved.

## Cause

The offset was read where gmprop's TRIM 0 and TRIM 15 curves cross. On the new gmprop the two
codes differ in the output share as well as the degeneration. With the mirror drawn three times
over, the rest current carries twice the share of the pair's standing current, so it changes with
the share, and the two curves are offset from each other and never cross.

## Fix

The offset is read where the TRIM 0 and TRIM 8 curves cross. These have the same output share and
differ in the degeneration alone, so they cross where the pair's signal current is zero whatever
the mirror's ratio (benches/model/ctrl.sp, benches/model.py). On the design it reads 0.007,
-0.002 and 0.014 mV at tt, ss_hot and ff_cold. Under the fault the model bench runs and reads
bw_max 20.5 MHz at tt (model bench by hand, tt, 2026-12-23), and the clean-clone run of commit
f10d398 caught the fault at every corner.
