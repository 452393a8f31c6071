# Agree bench: a fixed step for the whole deck, and no reruns

## What failed

The agree bench's step run at tt stopped with 'timestep too small' at 50 steps a ring cycle
(6.25 ps) in the clean-clone signoff run of 2026-12-21 and was run again at 5.53 ps. signoff takes
no value from a corner whose bench reports a stop, so step_err_pct had no counted figure at tt.

## Fix

The step run and its slice (the whole transistor deck, benches/agree/agree.sp) run at a maximum
step fixed in advance by corner, DECK_STEP in benches/agree.py, and a stop fails the bench with
the device and time. The block runs of the fit take the model bench's steps
(doc/notes/model-step-choice.md), and the preset takes the loop bench's.

| corner | step | smallest step at which the whole deck stopped |
|---|---|---|
| tt | 5 ps | 6.25 ps (the loop's transistor run and this bench's step run, 2026-12-21) |
| ss_hot | 5 ps | none recorded; the ring with its loads stopped at 8 ps |
| ff_cold | 5 ps | none recorded |

The whole deck has run through at 6.25 ps at ss_hot and ff_cold, but the stop at tt moved with
small changes of the circuit, so the same 5 ps is taken at every corner.

## What was not run

No stop rate was measured for this deck: each corner has one step run a landing, and no held-out
runs were made. The step has to be chosen again whenever an HBT block changes.
