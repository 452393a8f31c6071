# Ring: CTRL's step answer rings near 100 to 136 MHz

## What was seen

The model carries CTRL's answer to a current step as one pole, fitted on the model bench's
impulse-sensitivity deck (a 16 uA step into CTRL after the kick train, the ring's crossings against
a run without the step), and read 34.1 MHz at tt, 18.5 MHz at ss_hot and 185.2 MHz at ff_cold
(model bench, clean-clone run of .ci/run of commit 0debd5d, 2026-12-22, schematic). With the
18.5 MHz pole and gmprop's ringing in it, the model does not lock at ss_hot. Read from the same
runs' crossings by hand, the ring's frequency after the step is not a pole's answer: over 2 ns
windows it moves about a mean in a swing that does not die in the 25 ns read.

| ns after the step | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 20 | 22 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, MHz | -1.6 | 1.4 | 20.2 | 45.5 | 28.8 | 13.9 | 27.7 | 45.2 | 24.7 | 10.9 | 30.5 | 47.7 | 28.6 |
| ss_hot, MHz | -6.6 | -7.0 | 21.2 | 32.9 | 15.6 | 11.3 | 31.9 | 25.7 | 11.5 | 18.0 | 34.4 | 19.7 | 10.3 |
| ff_cold, MHz | 11.3 | 45.2 | 32.3 | 19.8 | 13.0 | 39.4 | 50.4 | 27.4 | 19.3 | 15.1 | 40.5 | 52.2 | 30.4 |

A step through one pole after a delay, plus a damped sine in the frequency, fits the phase advance
to 0.003 cycles rms at tt and ff_cold and 0.006 at ss_hot (least squares by hand on the same
crossings):

| corner | settled step | pole | delay | swing | its frequency | its decay |
|---|---|---|---|---|---|---|
| tt | 27.5 MHz | 0.93 ns | 1.6 ns | 22.4 MHz | 130 MHz | 82 ns |
| ss_hot | 22.1 MHz | 2.38 ns | 2.6 ns | 29.2 MHz | 136 MHz | 17.8 ns |
| ff_cold | 30.6 MHz | 1.00 ns | 0.8 ns | 16.2 MHz | 104 MHz | grows (-117 ns) |

The run without the step runs flat (3.2506 GHz at tt, 3.2062 at ss_hot, 3.2149 at ff_cold from
12 ns on), and the crossings pair by index, so the dividers' load pattern cancels; the swing is in
the stepped ring's tuning path.

## Cause (not yet shown)

The swing's frequency lies near the two poles that the 0.5 pF on the ring's NVF and NVL helper
nodes set in the tuning path (66 and 118 MHz at ss_hot, doc/notes/model-ctrl-step-window.md): the
helper loops with their mirrors form a lightly damped pair, which the decoupling calmed for small
signals at the helper nodes but which a step at CTRL still rings. At ff_cold it did not decay over
the read. Not yet simulated: an AC run of CTRL to the ring's frequency (or to VBF and VBL) at each
corner, and the step at a smaller current, to tell a linear resonance from a large-signal one.

## What it means

- The single pole that the model carries is a misfit: the mean answer is fast (1 to 2.4 ns after
  a 0.8 to 2.6 ns delay), and the error is the swing, which a reference cycle's proportional step
  excites at 100 MHz, close to its frequency.
- The fix belongs to the ring's tuning path (pending: ring-helper-decoupling): damping the helper
  loops, or a CTRL path that does not pass through them. The model then needs a field for the
  swing (its frequency and decay) beside the pole, fitted the same way.
