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

## Fix

Not yet made. The next attempt should start the transistor run about eight reference cycles before
the step so that its start has settled, and add CTRL's pole to the model, fitted from a current
step into CTRL on the loop deck. The standing held voltage needs its source found in the detector's
or gmprop's block runs before the model can hold it.
