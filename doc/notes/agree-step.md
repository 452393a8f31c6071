# Agree bench: the model misses the transistor loop's step response

## What failed

The first run of the agree bench at tt (schematic, 2026-12-21) read step_err_pct = 42.06 % against
the row's 20 %. Both loops took a 10-degree late reference step (8.68 ps) at the fourth reference
edge, from the preset code 36.73 in band 11 at TRIM 5. The table gives the ring's phase in degrees
against its value at the edge before the step.

| Edge after the step | Transistors | Model  |
|---------------------|-------------|--------|
| 0 (the step edge)   | -13.92      | -9.68  |
| 1                   | -15.05      | -8.53  |
| 2                   | -8.96       | -7.04  |
| 3                   | -3.46       | -5.50  |
| 4                   | -3.16       | -4.53  |
| 5                   | -5.32       | -4.06  |
| 10                  | -1.58       | -2.15  |
| 15                  | 0.04        | -0.84  |

## Cause

Three differences add up, read from the run's own waveforms (ring frequency in each reference
cycle, the held voltage after each window and CTRL's sink).

The transistor loop was not at its own lock point when the step came. The ring's phase moved
+2.5 degrees between the two sampled edges before the step, and the cycle before the step ran at
3.20112 GHz. That motion carries into the step edge, which reads -13.9 degrees where the model
reads -9.7. Two sampled edges before the step are too few for the start from the window's centre
to settle.

The transistor ring answers the proportional current about half a reference cycle late. In the
cycle after the step, the held voltage had fallen by about 100 mV, yet the first half of that
cycle still ran at 3.2009 GHz and only the second half slowed (3.1996 GHz). The phase therefore
moved a further 1.1 degrees early before the correction began, then came back faster than the
model (-15.1 to -3.5 degrees in two cycles) and overshot into a second dip at edges 5 and 6. The
model turns gmprop's current into frequency at once and cannot show this. The lag fits a pole on
CTRL (the ring's control node and stage 1's capacitance), which the model's parameters have no
field for.

The transistor loop holds about +80 mV on the sample node in lock, from a standing proportional
current, while the fitted model balances near zero (gmprop's fitted input offset is 0.7 uV and the
kick is 0.88 fC). The two therefore drift towards different lock points over the 15 cycles, which
shows as the model's -0.84 degrees at the last edge against the transistors' 0.04.

The fit read the detector's leak time constant as 6.02 ns, where the loop bench's node run reads
4.69 ns at tt. The model bench's leak reading has been changed since this run, and the run was not
repeated with it.

## Every corner

The clean-clone signoff run of 2026-12-21 (schematic) ran the bench at every corner with the loop
bench's later preset (each code from its own operating point).

| corner | step_err_pct | transistors, cycle 1 / 5 / 15 (deg) | model, cycle 1 / 5 / 15 (deg) | cpu_min |
|---|---|---|---|---|
| tt | 118.6 | -22.70 / -27.66 / -44.66 | -5.21 / +3.52 / +10.35 | 64.02 |
| ss_hot | 50.59 | -13.48 / -6.17 / -4.98 | -8.17 / -3.87 / -1.61 | 53.13 |
| ff_cold | 91.09 | -18.37 / -18.31 / -21.40 | -8.46 / -1.94 / -0.14 | 51.56 |

At tt the step run stopped once ('timestep too small') and ran again at a 5.53 ps step; the
transistor loop's phase walks on through the 15 cycles (-22.7 to -44.7 degrees), so it is not
holding its offset at all, and the model walks the other way. At ss_hot
the transistor response settles to about -5 degrees and stays there, where the model returns
towards zero: the transistor loop holds a standing phase for a frequency offset that the model does
not carry. The loop bench's transistor runs show the same offsets (f_lock 3.20099 GHz at tt,
3.20036 at ss_hot and 3.2006 at ff_cold), which come from the preset reading the ring before its
start-up creep ends (doc/notes/loop-ss-hot-correction.md).

## Attempt 2: the model from the transistor run's state, with gmprop's and CTRL's delays

Block runs at tt (schematic, 2026-12-21) found where the half-cycle lag comes from
(doc/notes/model-gmprop-step.md). gmprop's output reaches half its settled change 5.3 to 5.5 ns
after a step of SP - SN and overshoots to 2.15 to 2.26 times it near 15 ns before it settles over
about 80 ns. CTRL's pole, read against the same deck's run without the current step, lies at
0.1 to 0.6 ns, too fast to matter in a 10 ns cycle; a first reading of 4 ns had taken the ring's own
settling after its start for the pole.

The bench was changed in four ways.

1. The model carries gmprop's step response (measured at the loop's TRIM 5 on benches/model/gmstep.sp)
   and CTRL's pole.
2. The model starts from the transistor run's own state at the sampling edge before the step: the
   ring's phase, SP - SN as the window opens and gmprop's input over the 100 ns before it, the
   accumulator and modulator replayed from the preset through the run's own decisions (checked
   against the run's thermometer count at every edge), the DAC's RC node in cells, and the ring's
   frequency over the 4 ns before the edge, which sets the model's frequency offset.
3. The transistor run starts its slow nodes from the loop bench's start state, checked at t = 0.
4. The step comes at the third reference edge, one sampled edge after the first, since the model
   no longer needs the run to have settled before the step.

The bench ran once at tt with these changes (agree bench, tt, 2026-12-21, schematic, the blocks
of that day after the idac and CML changes). Its block runs read gmprop's response at TRIM 5 as half
its change at 5.25 ns with a peak of 2.26, and CTRL's step at 15.7 MHz for 16 uA with a pole above
1 GHz. The preset needed a second pair of codes (24 and 25 after 28 and 29), and the 170 ns step
run at 5 ps took over 26 CPU-minutes on its own, so the run had not ended when this note was
written and step_err_pct has no figure from it yet. ss_hot and ff_cold were not run.

## The held voltage in lock

The transistor loop's standing 80 mV on the sample node is not an offset of a block: the
detector's block runs put its S-curve's zero 8.0 to 8.2 degrees of ring phase before the window's
centre at tt, gmprop's fitted input offset is under a microvolt and the comparator's is a fraction
of a millivolt. Two loop effects can hold it, and the bench now prints both beside the run's own
SP - SN at the model's start (start_sdiff_mv): the voltage that the detector settles to, window
after window, at the run's phase from the window's centre (start_sdiff_for_phase_mv; about 95 mV
at 8 degrees with the fitted S-curve and leak), and the voltage that gmprop needs to carry the ring
from the DAC's own frequency to the one it runs at (start_sdiff_for_offset_mv), which was the
1 MHz offset of the preset that read the ring before its start-up creep ended. The transistor runs
start at the window's centre, 8 degrees from the detector's zero, so the first accounts for the
80 mV wherever the preset's offset is gone. Both are in the model now: it starts from the run's
own phase, held voltage and frequency.

## The first-edge stop

In the clean-clone run of commit 2939f51 (2026-12-21, schematic) attempt 2 stopped at every
corner after its step runs had ended: the model's start replays the logic's decisions from the
first reference edge, and the bench checked that this edge lies within 0.1 ns of one cycle before
the first sampling edge. REF rises from its mid-level operating point at that edge, so the edge
came 221.7, 246.2 and 209.2 ps early at tt, ss_hot and ff_cold (read from the runs' own REF). The
logic clocks on that edge all the same, so the check now takes 0.5 ns, which still tells a wrong
edge from the right one. With it, attempt 2 read step_err_pct = 54.4% at tt (agree bench, tt,
signoff sim on commit 7a8ccce, 2026-12-21, schematic), against 118.6% for attempt 1 and a limit
of 20.

## Attempt 3: the transistor loop started at its own lock frequency (2026-12-22)

Attempt 2 read 48.91%, 49.31% and 48.48% at tt, ss_hot and ff_cold in the clean-clone run of
commit 0debd5d. In those runs both loops walked off together: the transistor run started 4.3 MHz
(tt) and 6.7 MHz (ss_hot) below 3.2 GHz (start_f_off_mhz), since the preset had read the ring in
its start-up swing, and the model, given the same offset, walked with it (the transistors' phase
reached 84 degrees at tt and 781 at ss_hot by cycle 15). So the figure measured the shared walk
more than the step.

Attempt 3 starts every whole-deck run with the ring mid-swing from the slow run's end
(doc/notes/loop-ss-hot-correction.md), so the preset's code runs the ring at 3.2 GHz. The bench
ran at tt by hand on commit b5c9082's code (agree bench, tt, 2026-12-22, schematic), taking the
loop bench's preset from the same run (preset_shared = 1). The transistor run started 1.21 MHz
low over the 4 ns before its first sampling edge (start_f_off_mhz), and the model, set to that
offset (model_offset_mhz -0.964), walked: step_err_pct = 385.79%.

| edge after the step | 1 | 5 | 10 | 15 |
|---|---|---|---|---|
| transistors (deg) | -2.70 | 0.93 | 3.42 | 4.31 |
| model (deg) | -1.97 | 10.25 | 16.73 | 19.47 |

The transistor loop now holds: its phase moves -4.6 degrees at the step edge and settles within
about 5 degrees, an rms of 3 degrees over the 15 cycles, where attempt 2's walked to 84. The model
walks about 1.3 degrees a cycle, a frequency 0.36 MHz off the transistors', for the whole run. Its
offset is read over the 4 ns before the first sampling edge, where the ring is 6 to 10 ns past its
start from the slow run's instant and still within about a code of its settled frequency
(the preset runs' first 6 ns), so that read is not the frequency that the transistor loop holds
over the following cycles. A small transistor response divides a fixed model error: the figure
grew although the transistor loop did what the step asks of it.

## Attempt 4: one loop bench, the model from the state the bench set (2026-12-22)

The agree bench is gone. The loop bench measures, at its own corner, the blocks that the step
response reads (benches/model.py, step_fields: the detector's S-curve, leak and kick, gmprop's Gm
and step, the comparator's offset, the ring's kick sensitivity and CTRL's response on the ring
alone), starts its step run with the ring at the detector's measured zero in place of the window's
centre, and starts the model at the run's first reference edge from what the bench set there: the
detector's zero, the preset's held voltage, the start code with its RC node and the sigma-delta
cleared, and the preset's 3.2 GHz at that code (benches/stepmodel.py). Nothing is read from the
step run but the response it is judged on.

The loop bench at tt (signoff sim, 2026-12-22, schematic) started the step run at -7.97 degrees
from the window's centre against the detector's zero at -8.03, and read step_err_pct = 37.08%.

| edge after the step | 1 | 5 | 10 | 15 |
|---|---|---|---|---|
| transistors (deg) | 0.16 | 5.60 | 9.79 | 11.46 |
| model (deg) | -5.66 | 3.08 | 7.01 | 8.24 |

Most of the difference is in the first cycle. The transistor ring did not run at the preset's
3.2 GHz over its first 20 ns: it read 3.1993 GHz over 6.4 to 11.4 ns and 3.1985 to 3.1988 GHz from
10 to 20 ns, where the two preset runs put 3.2000 GHz at the start code over the same window. About
0.2 MHz of that is idac's sink creeping 0.11 uA (pending: idac-sink-creep), and the rest is the
ring still settling after its start from the slow run's instant (3.188 GHz at 1 to 3 ns rising to
3.196 GHz by 11 ns at code 24 in the preset run). So the transistor phase moved only 4.1 degrees at
the step edge against the model's 8.2, and then settled about 11 degrees above the detector's zero
where the model settled about 8 degrees above it.

Tried on the saved run and not taken (attempt 5, the model alone by hand on the same step run's
saved parameters, 2026-12-22): the model's start frequency from the slice, the bench's own run of
the same deck with no reference edge. Set to the slice's 3.19956 GHz (6.4 to 11.4 ns) the figure
read 42.26%, and to its 3.19898 GHz (8 to 12 ns) 132.49%: the model walks further than the
transistor loop for the same offset, so its proportional hold is weaker than the transistors' at
this gmprop (whose own loops ring, pending: gmprop-step-response).

## Attempt 6: the new gmprop (2026-12-23)

With gmprop as one degenerated pair (doc/notes/gmprop-one-pair.md), before the leak and output-share
changes, the loop bench at tt read step_err_pct = 76.29% (signoff sim, tt, 2026-12-23, schematic).
The step response no longer rings, but the transistor ring ran 1.28 MHz under 3.2 GHz in the slice
(3.19872 GHz at the start code), and the transistor phase walked from 148 to 171 degrees over the
17 edges while the held voltage climbed from 8 to 148 mV. The model, started at 3.2 GHz, did not
walk. So the figure measured the ring's settling after its start once more.

## Attempt 7: the step run with a still twin (2026-12-23)

The loop bench now runs the step run's still twin beside it: the same deck, start and edges with
no step. The transistors' response is the stepped run less the still one, and the model's the same
(the model run with and without the step from the same start), so whatever the ring does after its
start, and the kick and the integral path's own motion, drop out of both. The runs below are on the
final gmprop, the 52 kohm leak, and pulse and div48 with fewer devices (signoff sim, schematic,
2026-12-23).

| corner | step_err_pct | transistors, cycle 1 / 5 / 10 / 15 (deg) | model, cycle 1 / 5 / 10 / 15 (deg) | still run, cycle 1 / 15 (deg) |
|---|---|---|---|---|
| tt | 20.84 | -8.37 / -3.53 / -1.37 / -0.71 | -8.08 / -2.56 / -0.60 / -0.14 | 5.80 / 6.08 |
| ss_hot | 25.02 | -9.13 / -5.37 / -3.14 / -2.06 | -8.84 / -4.25 / -1.67 / -0.66 | 12.86 / 27.32 |

The two responses now have the same form. The transistors recover 20% of the error a cycle at
first and less later, where the model recovers 25% a cycle throughout, so the transistor loop's
proportional gain is about a fifth lower than the model's and its tail slower. At ss_hot the still
run's ring drifts 27 degrees over the run, so the transistor loop's step sits further out on the
detector's S-curve (about 11% less slope at 27 degrees), which accounts for part of that corner's
larger figure. The twin costs one more whole-deck run a corner (10 CPU-minutes at tt).

## Status

Seven attempts are recorded: 118.6% at tt (attempt 1), 48.48 to 49.31% at every corner (attempt 2),
385.79% at tt (attempt 3), 37.08% at tt (attempt 4), 42.26% at best for attempt 5 (by hand),
76.29% at tt on the new gmprop (attempt 6) and 20.84% at tt and 25.02% at ss_hot with the still
twin (attempt 7, the best). The row stays pending with its best figure while it misses. The
remaining difference is the loop's proportional gain, which the model reads about a fifth higher
than the transistor loop shows.
