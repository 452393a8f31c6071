# Model: gmprop answers its input about half a reference cycle late

## What failed

In the agree bench's first run at tt, the transistor ring went on running fast for about half a
reference cycle after the held voltage had fallen, and then came back faster than the model
(doc/notes/agree-step.md, attempt 1). The model took gmprop's current as a static function of
the held voltage (its DC sweep), and had no field for any delay between the sample node and the
ring's frequency. That delay was first taken for a pole on CTRL.

## Cause

Two separate delays sit between the held voltage and the ring's frequency, and block runs show
both (schematic, tt, 2026-12-21, blocks as in the tree that day).

1. gmprop itself. Its output current after a 20 mV step of SP - SN, with SP and SN driven
   straight from VCM and CTRL on the ring's CTRL network (benches/model/gmstep.sp, TRIM 5),
   barely moves for 3 ns, reaches half its settled change 5.5 ns after the step, overshoots to
   2.15 times that change near 15 ns, undershoots to 0.6 near 40 ns and settles after about 80 ns.
   The two OTA loops around the followers and the weak-inversion NMOS diodes and copy (w = 4 um,
   l = 2 um, 8 and 4 units at 2 uA a unit) set these times. In a 10 ns reference cycle the
   proportional path therefore acts about half a cycle late, and over the next few cycles with
   about twice its DC gain.
2. CTRL's pole. A 16 uA step into CTRL after the impulse-sensitivity deck's kick train (the ring
   with its bands, idac, gmprop and its real taps), read against the same deck's run without kicks
   or step, moves the ring's frequency by 23 MHz with a time constant of 0.63 ns (254 MHz), with
   the ring's 0.5 pF on its PSP mirrors' outputs NVF and NVL. The first reading took its reference
   from a line through the stepped run's own crossings before the step and gave 3.97 ns and 34 MHz:
   the ring was still settling from its start, about 0.7 ps a period over the 7 ns before the step,
   and a line carried that on. Against the run without the step, the settling cancels.

## Fix

The model carries both. ctrl_pole_hz is a single pole between the current into CTRL and the
ring's frequency, fitted to the phase that the ring gains after the current step against the
unstepped run (benches/model.py, isf). gm_step_s and gm_step hold gmprop's step response over 100 ns, normalised to its settled
change; the plant turns it into one weight a substep (its sum is exactly 1, so the DC curve's gain
stays) and passes the sample node's voltage through it before gmprop's large-signal curve. The
model bench measures the response at TRIM 7, the agree bench at the loop's TRIM 5.

The response with a 2.15 times overshoot is gmprop's own behaviour, not a fault of the run: it is
for the design to change (the proportional path's dynamics belong with its hold range, C5).

## The one-pair gmprop (2026-12-23)

The one-pair gmprop has no loop of its own, and its step is within 5% of its settled change 1.5 ns
after the step at tt. The model bench now reads the step over 10 ns, one reference cycle, from a
run of 20 ns after the step (doc/notes/model-gmprop-trim.md). The loop bench's step fields take the
same read at TRIM 5.
