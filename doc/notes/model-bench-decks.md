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

# Model bench: the second round of its decks

## What failed

4. The detector deck's receiver slope (`meas tran slope deriv v(xrx.n1) when ...`) failed at
   every corner, so refrx_jitter_s had no value.
5. The detector's S-curve crossed zero at +20 degrees of ring phase, while the transistor loop
   held its lock point 2.9 degrees from the window's centre (loop bench, run lockpoint, tt,
   2026-12-20, schematic).
6. The impulse sensitivity read steps of either sign at every phase with 2 fC kicks, and with
   10 fC kicks a smooth curve whose mean and shape matched no sinusoid.
7. With five bands at each of three codes the ring points alone cost 5.5 CPU-minutes, and the
   whole bench overran its 13 CPU-minutes before it gave a parameter file.

## Cause

4. ngspice's control-language `meas` does not support `deriv` ("function 'deriv' currently not
   supported"); the batch netlist form does.
5. The tap stand-in was set by the sine's phase. The operating point then sees the sine at its
   start value, which charges the detector's 100 fF coupling capacitors to it; the resulting
   offset at the transconductors' gates decays over 5 ns, long after the window, and adds a
   term in the source phase to every step, which shifted the S-curve.
6. Three effects stacked. The kick train started at 4 ns, while the loaded ring was still
   settling: its periods beat by 3 ps for about 20 periods after start-up. Once settled, the
   dividers' loads move single crossings by up to 1 ps in a pattern of four periods. And a
   period fitted across the kicked crossings takes away the steps' mean, which is part of the
   answer. A 10 fC kick moves stage 1's pair by about 120 mV against a 313 mV differential
   swing, far outside the small-signal range.
7. The period is not linear in the band code (a line through bands 0 and 63 misses band 7 by
   4%), so few bands a code could not carry the table, and each point costs about 22 s.

## Fix

4. The slope comes from the two times at which the first stage's output falls through 50 mV
   either side of half VDD12.
5. Every run starts its sine at the common mode and sets the tap's phase by the sine's delay
   (a 3.2 GHz sine switched on at its mean leaves a transient of 1% of its swing). The S-curve's
   zero now lies at -8 degrees (model bench, tt, schematic, 2026-12-20). The kick of -4.9 fC
   first read at that point was a measurement fault (doc/notes/model-fit-readings.md); read
   again it is -0.90 fC, about 0.9 degrees of ring phase at 17 mrad/fC, so the kick alone does
   not account for the 8 degrees between the S-curve's zero and the window's centre, nor for the
   loop's 2.9; that difference is not explained yet.
6. The deck runs the ring twice on the same time base, once free and once with the train, and
   each kicked crossing is referred to the same crossing of the free run, which cancels the
   settling and the dividers' pattern alike. Kicks are 2 fC (8% of the swing), two periods
   apart, each read after one period of recovery. The curve is smooth and single-humped: its
   maximum leads the rising crossing by about 30 degrees and its minimum lies near 160 degrees.
   After the last kick the shift still drifts by about 0.3 ps a period, which bounds each
   step's error near 15 mrad.
7. At mid-code the period is a cubic in the band over five bands; at codes 0 and 63 it is an
   affine map of that curve fitted to bands 0 and 63, which reproduces the earlier 15 points
   within 0.9%. Nine points in place of fifteen.

# Model bench: the start-up deck

## What failed

8. The first start-up deck ramped the rails with the ring, dividers and bias together and a
   seeded noise current held 10 ps at a time: 30 ns took 4 CPU-minutes. With the rails in the
   order VDD25 first, the ring started, then died as VDD12 came up, and ran no more within
   14 ns (start-up deck, tt, schematic, 2026-12-20).
9. With the bias settling and the ring at rest, the run stopped with 'timestep too small' after
   a few hundred ns. The ring's own start from the settled bias stopped the same way in the
   ring's steering tail (xring.xqst) at 20 and 14 steps a ring period, at tt.

## Cause

8. The noise source put a breakpoint every 10 ps. The bias block's outputs settle within 2% in
   about 350 ns at tt and 510 ns at ss_hot (model bench, schematic, 2026-12-20; VCM's divider
   alone has a 25 ns time constant, and CTRL follows idac's bias), and
   while they are far off, CTRL sits near 1.89 V, where the ring has too little gain to run.
9. A balanced ring at rest is an unstable point: round-off starts it after a few hundred ns, and
   the 2 ns steps that the settling allows cannot follow a 3 GHz oscillation. The steering
   tail's stop is the ring's known step-size trouble (doc/notes/ring-ss-hot-stop.md).

## Fix

8. Two kinds of run. The rails runs (both orders) hold each stage's outputs together through
   1 ohm, so the ring stays at rest, and measure when VCM, CTRL and the ring's, dividers' and
   driver's bias outputs stay within 2% of their operating point. The ring run starts from the
   settled operating point, unbalanced by a static 1 uA across stage 1, and stops at the first
   DIV edge after 6 ns. The start-up time is the slower order's settling plus the ring run's
   first DIV edge clocked by a steady D4, which bounds the start from above.
9. The ring run uses 40 steps a ring period; every transient of the bench is run again at 0.7,
   0.5 and 0.35 of its step when it stops. The rails runs use gear, since their steps of a few
   ns pass nodes of a few ps (a gate behind 1 kohm), where trap rings and stopped them in div48's
   SEL input, and last 0.8 us.
