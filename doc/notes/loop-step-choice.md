# Loop bench: a fixed step for each deck and corner, and no rerun

## What failed

The loop bench ran its whole-deck runs at 50 steps a ring cycle (6.25 ps at 3.2 GHz) and ran a
run that stopped with 'timestep too small' once more at a step 1.13 times finer. Signoff takes no
value from a corner whose bench reports an ngspice stop, so at tt, where the transistor run
stopped at 77.5 ns in xring.xqst and ran through at 5.53 ps, no loop row was counted, and
`make loop` ended in a make error with no plot (loop bench, tt, 2026-12-21).

## Cause

The stops are those of doc/notes/ring-ss-hot-stop.md: once one step fails to converge at a div2
clock crossing, no smaller step recovers, and where the first failure comes depends on the step
and on the smallest change of the circuit. A rerun at another step only hides it.

## Fix

Every transient of the bench runs at a maximum step fixed in advance for its deck and corner
(STEP in benches/loop.py, the same table beside benches/loop/loop.sp), at most 0.8 of the smallest
step at which that deck has stopped at that corner. A stop fails the bench with the device and the
time (benches/spice.py's run raises NumericalStop), and no run is ever run again. The retry
(STOP_RETRY) is gone.

The table below gives each deck's step and its evidence.

| deck | blocks on transistors | tt | ss_hot | ff_cold | smallest step stopped at |
|---|---|---|---|---|---|
| slow, preset, slice, transistors | every block (slow: all but refrx, pulse, cmp, cml2cmos, div48) | 5 ps | 5 ps | 5 ps | 6.25 ps at tt |
| settle | ring side behavioural | 6.25 ps | 6.25 ps | 6.25 ps | none seen |
| spur | every block | 1.5625 ps | 1.5625 ps | 1.5625 ps | none seen |

The whole deck at 6.25 ps stopped three times at tt: the preset with 1 kohm behind the static
controls at 50.2 ns in xdv1.xqhm2 (2026-12-20), the transistor run at 107.6 ns in xring.xqst
(2026-12-20) and at 77.5 ns in xring.xqst (2026-12-21). So 0.8 x 6.25 = 5 ps. At ss_hot the
whole deck has not been seen to stop at 6.25 ps, but the ring with its loads, which the whole deck
contains, stopped 7 of 12 points at 8 ps (ring bench, ss_hot, 2026-12-21), which allows 6.4 ps. At
ff_cold no stop has been seen. One step at every corner keeps the cost of a simulated ns the same
across corners and leaves margin at ss_hot. The settling run carries no HBT on the ring side and
has never stopped, and its stand-in ring's trap correction is taken at its own step. The spur run
already ran at 200 steps a cycle.

The step is chosen again whenever an HBT block changes. The stop rate over held-out ring points
at each corner's step belongs to the ring deck (doc/notes/ring-step-choice.md).

## Runs at the fixed steps

Each whole-deck run of the bench counts as one point. At tt (schematic after the CML and idac
changes, 2026-12-21) none of the slow run, the four preset runs, the slice and the ten-cycle
transistor run stopped at 5 ps: 0 of 7 whole-deck runs. The spur run ran 4 CPU-minutes at
1.5625 ps without a stop before it was stopped by hand. At ff_cold the slow run and two preset
runs ran through at 5 ps (0 of 3, in a form of the bench since changed). ss_hot was not run at
5 ps. Seven runs bound a stop rate only under about 35%, so the step is held to the 0.8 rule and
judged again as the corners are run.

## The settling deck at twice the step, tried and not taken (2026-12-22)

The settling run (ring and dividers behavioural, 35 reference cycles at 6.25 ps) is the loop
bench's largest run, about 19 to 22 CPU-minutes a corner, against CI's budget. Its ring is a
fitted stand-in whose frequency already carries trap's warp at the deck's step (fit "tf"), so a
coarser cap looked possible. At tt by hand (a copy of commit 27eaa11 with the fitted deck at
12.5 ps, loop bench --runs settle, 6 workers, schematic), against the same bench at 6.25 ps the
same day:

| step | settle CPU-minutes | start_err_deg | wander_deg | integral_pull_pct |
|---|---|---|---|---|
| 6.25 ps | 19.31 | 91.82 | 9.627 | 100 |
| 12.5 ps | 13.79 | 96.18 | 10.365 | 100 |

ngspice's own truncation-error control still cut the step near the window's and the dividers'
edges, so the cost fell by 29%, not by half, while start_err moved by 4.4 degrees and wander by 0.74
(8%): the run's figures depend on the step at that size. Runs at ss_hot and ff_cold were started
and stopped by hand before their settling runs ended, so no stop rate at 12.5 ps is known there.
The deck stays at 6.25 ps.
