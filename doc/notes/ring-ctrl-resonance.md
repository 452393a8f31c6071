# Ring: CTRL's step answer rings near 100 to 136 MHz

## What was seen

The model carried CTRL's answer to a current step as one pole, fitted on the model bench's
impulse-sensitivity deck (a 16 uA step into CTRL after the kick train, the ring's crossings against
a run without the step), and read 34.1 MHz at tt, 18.5 MHz at ss_hot and 185.2 MHz at ff_cold
(model bench, clean-clone run of .ci/run of commit 0debd5d, 2026-12-22, schematic). With the
18.5 MHz pole and gmprop's ringing in it, the model did not lock at ss_hot. Read from the same
runs' crossings by hand, the ring's frequency after the step was not a pole's answer: over 2 ns
windows it moved about a mean in a swing that did not die in the 25 ns read.

| ns after the step | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 20 | 22 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, MHz | -1.6 | 1.4 | 20.2 | 45.5 | 28.8 | 13.9 | 27.7 | 45.2 | 24.7 | 10.9 | 30.5 | 47.7 | 28.6 |
| ss_hot, MHz | -6.6 | -7.0 | 21.2 | 32.9 | 15.6 | 11.3 | 31.9 | 25.7 | 11.5 | 18.0 | 34.4 | 19.7 | 10.3 |
| ff_cold, MHz | 11.3 | 45.2 | 32.3 | 19.8 | 13.0 | 39.4 | 50.4 | 27.4 | 19.3 | 15.1 | 40.5 | 52.2 | 30.4 |

The swing's frequency lay near the two poles that the 0.5 pF on the ring's NVF and NVL helper
nodes set in the tuning path (66 and 118 MHz at ss_hot), and the helper loops were taken for its
cause (pending: ring-helper-decoupling).

## On the ring alone

The same step on the ring alone does not ring. benches/model/ctrlstep.sp carries the ring with its
CTRL network and band banks, lshv, idac at the code, gmprop at zero input, the bias and the ring's
real taps, with no reference edges and no kicks. A warm-up from the operating point gives the
start: the ring's tail and dummy-tap nets at its last instant and its slow nodes at their means.
From there a run with the step and a run without it run side by side, and the step's effect is
read from their paired crossings. The table gives the frequency step, averaged over each
nanosecond after a 16 uA step 2 ns into the runs, with 25 ns read (code 32, bands 9, 3 and 14 at
3.250, 3.304 and 3.397 GHz, 6 ps step, schematic, 2026-12-22).

| ns after the step | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 20 | 22 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, MHz | 0.4 | 4.4 | 11.9 | 19.6 | 25.3 | 28.7 | 30.5 | 30.7 | 29.6 | 28.6 | 28.3 | 28.3 | 28.5 | 28.5 | 28.5 |
| ss_hot, MHz | 0.2 | 1.9 | 5.7 | 10.0 | 14.0 | 17.3 | 19.8 | 22.8 | 23.6 | 23.5 | 22.6 | 21.7 | 21.3 | 21.3 | 21.2 |
| ff_cold, MHz | 1.0 | 9.4 | 22.1 | 30.7 | 34.8 | 35.9 | 35.5 | 34.2 | 33.8 | 33.8 | 33.9 | 33.9 | 33.9 | 33.9 | 33.7 |

The answer starts after about 1 ns, reaches its settled value 5 to 8 ns after the step, overshoots
it by 8, 11 and 6% and settles by about 12, 18 and 10 ns. The current into the ring settles within
1 ns of the step (15.95 uA of the 16, CTRL 35.4 mV lower at tt), so the overshoot and its slow
return belong to the ring's own tuning path. There is no swing near 100 MHz at any corner.

## Cause

The swing belonged to the impulse-sensitivity deck, whose stepped and unstepped runs also carried
the kick train and both dividers. That deck was not run again to find which of them made it; the
design review's reading is that the kicks land at another ring phase once the step has moved the
ring, so the two runs' crossings no longer differ by the step alone.

## Fix

- CTRL's answer is measured on the ring alone (benches/model/ctrlstep.sp) and fitted as a delay and
  a pole (ctrl_delay_s, ctrl_pole_hz), which the model's plant applies in that order
  (doc/notes/model-ctrl-step.md). The impulse-sensitivity deck ends after its kick train.
- The helper nodes' decoupling stays. The tuning path settles within a reference cycle at every
  corner, so the pending entry's call for the helper loops to be redesigned rests on a reading of
  the wrong deck.
