# Model bench: CTRL's step fitted as a delay and a pole

## What failed

The first fit of the ring-alone step (benches/model/ctrlstep.sp, 16 uA, 8 ns read after the step,
tt, band 9, code 32, schematic, 2026-12-22) fitted the frequency step, a delay and a pole together
by least squares on the phase advance, as the single-pole fit before it had. It read a step of
36.8 MHz with a 1.17 ns delay and a 2.97 ns time constant, while the ring's frequency had
flattened at 30.9 MHz by the end of the read. A longer read showed why: the answer overshoots and
then settles about 8% lower (doc/notes/ring-ctrl-resonance.md), and the phase advance alone cannot
tell a larger step from a longer lag over 8 ns. The model takes its frequency gain from the ring
curve, which is the settled gain, so a fitted step 30% over the settled one carries a lag that no
run shows.

## Cause

A delay and one pole cannot follow a rise with an overshoot and a slow return. Left free, the
frequency step takes up the misfit. The fitted pole also moves with the read, because the
overshoot falls inside it. The table gives the fit on the same runs cut at each read length, with
the frequency step taken from the read's last quarter (code 32, bands 9, 3 and 14, 6 ps step,
schematic, 2026-12-22).

| read after the step | 10 ns | 12 ns | 14 ns | 16 ns | 20 ns | 25 ns |
|---|---|---|---|---|---|---|
| tt: delay, pole | 1.54 ns, 102 MHz | 1.71 ns, 134 MHz | 1.86 ns, 191 MHz | 1.91 ns, 238 MHz | 1.93 ns, 263 MHz | 1.92 ns, 245 MHz |
| tt: step | 30.6 MHz | 29.6 MHz | 28.8 MHz | 28.4 MHz | 28.3 MHz | 28.5 MHz |
| ss_hot: delay, pole | 1.79 ns, 66 MHz | 1.85 ns, 64 MHz | 1.92 ns, 68 MHz | 2.10 ns, 83 MHz | 2.45 ns, 151 MHz | 2.51 ns, 222 MHz |
| ss_hot: step | 22.8 MHz | 23.6 MHz | 23.5 MHz | 22.8 MHz | 21.6 MHz | 21.2 MHz |
| ff_cold: delay, pole | 1.33 ns, 212 MHz | 1.39 ns, 256 MHz | 1.40 ns, 269 MHz | 1.40 ns, 268 MHz | 1.41 ns, 267 MHz | 1.42 ns, 285 MHz |
| ff_cold: step | 34.2 MHz | 33.8 MHz | 33.8 MHz | 33.9 MHz | 33.9 MHz | 33.8 MHz |

## Fix

modelfit.ctrl_fit takes the frequency step from the phase advance's slope over the read's last
quarter and holds it fixed. The delay and the time constant are then fitted to the phase advance.
With the step at its settled value, the fit keeps the answer's phase lag (delay plus time
constant), which sets the ring's phase at the next sampling edges. The fit fails when the slope over
the read's third quarter differs from the last quarter's by more than 10% (not settled), when the
delay and three time constants do not fit inside the read, and on too few, non-finite or unordered
points. It prints its rms error (ctrl_fit_rms_pct), that of the fitted phase advance over the rms
of the measured one.

The read is 25 ns after the step (CTRL_WINDOW). The overshoot returns slowest at ss_hot, where
the step read over the last quarter of a shorter read still sits on its tail: 22.8 MHz at 16 ns
and 21.6 MHz at 20 ns against 21.2 MHz at 25 ns, which moves the fitted lag (delay plus time
constant) from 4.01 and 3.50 ns to 3.23 ns and the pole from 83 and 151 MHz to 222 MHz. At tt and
ff_cold the fit holds within 10% from 16 ns on. The settling check compares quarters and so cannot
see a read that ends on the overshoot's return (it passes at 14 and 16 ns at ss_hot): the read's
length, not the check, keeps the step settled. ctrl_step_mhz_per_ua is the settled step over the
16 uA.
