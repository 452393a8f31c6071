# Model bench: three traps in its decks

## What failed

1. The control-current deck (benches/model/ctrl.sp) stopped at its first DC sweep with a singular
   matrix in gmprop's resistor string, after gmin and source stepping, at tt. With the whole ring
   on CTRL the same deck spent 4 CPU-minutes before failing.
2. In the detector deck (benches/model/front.sp) a run at source phase -30 degrees gave exactly the
   result of the run at 0 degrees.
3. The first reduction of the impulse-sensitivity run read a steady phase step of about -175 mrad
   for every 2 fC kick.

## Cause

1. KLU, which the ring bench selects, finds the string singular at this operating point; the
   default solver does not. The ring's oscillator core adds nothing to a DC point but cost.
2. `alter @vrp[sin] = [ ... 0 0 -30 ]` reads "0 -30" as one subtraction, so the source got four
   entries and a damping factor in place of the phase.
3. The period was taken from three crossings just after the ring's start-up, while its amplitude
   was still growing; a period error of 2 ps over four periods reads as a step at every kick.

## Fix

1. ctrl.sp uses the default solver and loads CTRL with the ring's own CTRL network (its level-shift
   npn diode and Rc, as drawn); the DC point of the whole deck then takes about 1 s.
2. Source phases are written from 0 to 360 degrees.
3. Each kick's step comes from two lines of one slope fitted to the crossings on either side of
   the kick, and the kick train starts 13 periods after the start-up kick.
