# Model bench: CTRL's step and gmprop's step outgrew their windows

## What failed

In the clean-clone signoff run of 2026-12-21 (afternoon) the model bench exited 1 at tt, ss_hot
and ff_cold with "CTRL pole: a time constant of 5.82 ns does not settle inside the 5.8 ns after
the step", so none of the model's rows had a value. A run at ss_hot with a longer CTRL window then
failed on gmprop's step: "the output has not settled over the run's last quarter".

## Cause

CTRL's step was read over 6 ns, chosen when the pole sat above 250 MHz. The 0.5 pF on the ring's
NVF and NVL helper nodes, added against their loops' 10 to 17 dB of peaking, put two poles of
about 66 and 118 MHz into the tuning path. The ring's phase after a 16 uA step into CTRL now stays
flat for about 4.5 ns and reaches its full slope near 10 ns (isf deck, tt). The single-pole fit ran
into its bound at 6 ns, and read 6.97 ns over a 15 ns window, still past its own check (a time
constant under 0.4 of the window).

gmprop's output rings after a 20 mV input step: at ss_hot it still swings 10% at 100 ns, where
the run ended, so its last quarter could not give the settled change.

## Fix

CTRL's step is read over 25 ns, which resolves poles up to 10 ns: 34.1 MHz at tt and 185 MHz at
ff_cold (model bench, 2026-12-21, schematic). gmprop's step runs for 220 ns after the step and its
settled change comes from 165 to 222 ns; the model's response grid stays at 100 ns. The isf deck
now costs about 530 to 600 CPU-seconds a corner in place of 180.

The slower CTRL answer is the circuit's, not the bench's: with it and gmprop's ringing in the model,
lock_us reads 20.38 us at tt against 20. The ring's helper decoupling and gmprop's step response
stand on the pending list for their owners.
