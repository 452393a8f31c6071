# Loop and agree benches: one step run a corner

## What failed

The clean-clone run of .ci/run of commit 3f036ec (2026-12-22) took 536.3 CPU-minutes against a
budget of 360. Two of its runs at each corner were nearly the same run: the loop bench's transistor
run (the whole transistor deck from the preset, ten reference cycles from 20 degrees off the
window's centre, 16.4 to 21.2 CPU-minutes) and the agree bench's step run (the same deck from the
preset, from the window's centre for 17 reference cycles with a 10-degree reference step at the
third edge, 20.9 to 28.4). Both start from the same shared preset and the same slice.

The transistor run also could not give f_lock within 0.2 MHz of 3.2 GHz: it reads the ring over
its last 8 cycles while the loop is still taking out the 20 degrees that it starts off, so the
figure carries the correction itself (3.20042, 3.20028 and 3.20047 GHz in that run;
doc/notes/loop-ss-hot-correction.md).

## Fix

The loop bench's transistor figures come from the agree bench's run. Loop.step_run
(benches/loop.py) is that run, on benches/agree/agree.sp (loop.sp with the stepped reference) at the
whole deck's fixed step; Loop.shared_step runs it once a corner under a lock beside the shared
preset (build/preset/CORNER-KEY, the preset's key), leaves its columns, edges and figures there,
and the other bench reads them (step_shared = 1, and a note naming the bench and folder that ran
it; its CPU is that bench's). A run that fails leaves nothing. From the run the loop bench reads:

- count_err over its 16 sampled cycles (10 before);
- correction_deg: the degrees that the ring's phase has come back up from the step edge to the
  last edge, positive when the loop corrects (the reference comes 10 degrees late, so the phase
  falls at the step edge and the loop brings it back);
- f_lock_ghz, power_mw and the pad swing over the last 8 cycles, when the step is mostly taken
  out;
- the start check (the DAC at t = 0 and no cell moved before the first decision), as before.

A first form checked that the phase fell by 5 to 15 degrees at the step edge. The run at tt showed
why it can't: the ring comes to the step edge 1.26 MHz off its lock frequency (start_f_off_mhz,
held there by the proportional path), which moves its phase by about 4.5 degrees a cycle, so the
phase fell by 4.45 degrees there. The check went; the run's phase at every sampling edge is in the
run's folder.

## Shown by

The agree bench and the loop bench side by side at tt (signoff sim, 4 workers each, 2026-12-22,
schematic, every block): the agree bench reached the step first and ran it (20.51 CPU-minutes with
its slice), the loop bench took it. Its figures, read by the loop bench's code from the shared
files:

| figure | transistor run (commit 3f036ec, clean-clone CI) | step run (by hand) |
|---|---|---|
| count_err | 0.0013 | -0.0000 (16 cycles) |
| correction_deg | +9.95 (of 20) | +8.87 (step edge to last edge) |
| f_lock_ghz | 3.20042 | 3.19998 |
| power_mw | 48.28 | 48.28 |
| pad swing, mVppd | - | 293.9 |
| start_dac_err_cells, start_cells_moved | -0.0027, 0 | -0.0027, 0 |

The ring's phase at the 17 sampling edges (degrees late of the reference, window centre 156.9):
156.77, then 152.32 at the step edge, 154.31, 155.01, 155.18, 156.12, 157.95, 159.00, 159.61,
159.57, 159.63, 160.37, 160.80, 161.30, 161.17, 160.88, 161.19. The agree figure was the same as
the clean-clone run's (395.11%). The loop bench at tt took 41.87 CPU-minutes with the preset and
no transistor run of its own, the agree bench 30.01 with the step run; tests/test_loop.py covers
the sharing, another corner, a failed run and a garbled file, and the correction's known answers.

## Limits

The loop bench's transistor figures now rest on a run from lock with a 10-degree step rather
than one from 20 degrees off: the correction's sign is judged on half the error, and the plan's
ten cycles from 20 degrees are not run.

The clean-clone run of .ci/run of commit 4467067 (2026-12-22, stopped in its fault phase after the
agree bench failed on a missing folder, doc/notes/model-agree-shared-fit.md) ran the step run in
the loop bench at tt and ss_hot and in the agree bench at ff_cold, and gave:

| corner | count_err | correction_deg | f_lock_ghz | power_mw | step run CPU-minutes |
|---|---|---|---|---|---|
| tt | -0.0000 | +8.87 | 3.19998 | 48.28 | 20.15 |
| ss_hot | -0.0002 | +10.39 | 3.19990 | 47.82 | 20.62 |
| ff_cold | 0.0008 | +0.20 | 3.20005 | 53.69 | about 25 (in the agree bench's 25.53) |

At ff_cold the phase at the last edge is only 0.2 degrees above its value at the step edge: the
loop there takes the step out within a few cycles and the phase has come back through it by the
last edge (the first transistor run read a correction of +24 of its 20 degrees there, an
overshoot). The sign is right at every corner.

## Removed (2026-12-23)

The sharing described here was taken out: benches share no results, so the loop bench runs its
own preset, block runs and step run at each corner, and the agree bench is gone. The loop bench's
step run gives both its own figures and loop.step_err_pct (doc/notes/agree-step.md, attempt 4).
