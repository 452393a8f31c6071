# Model bench: a fixed step for every deck, and no reruns

## What failed

The model bench ran a transient again on a finer step whenever ngspice stopped it with 'timestep
too small' (STEP_SCALES: 1, 0.7, 0.5 and 0.35 of the step). The 125 C drift deck stopped at 10 ps
at tt and at 10, 7 and 5 ps at ff_cold before a finer run passed, and the ring's start-up run
stopped at 40 steps a ring period at tt and ss_hot (model bench, 2026-12-20 and 2026-12-21). A
rerun hides a stop that will come back with the next small change of the circuit, and its stopped
run costs about as much as the one that passes.

## Fix

Every transient of the bench now runs at a maximum step fixed in advance for its deck and corner,
at most 0.8 of the smallest step at which that deck has stopped there, and a stop fails the bench
with the device and time (benches/spice.py, NumericalStop). The table is DECK_STEP in
benches/model.py, beside the decks it names. The ring points take the ring deck's own steps from
benches/ringpoints.py.

| deck | tt | ss_hot | ff_cold | smallest step stopped at |
|---|---|---|---|---|
| drift at -40 C (ring deck) | 10 ps | 6.4 ps | not run | none recorded; ss_hot takes the ring deck's 6.4 ps |
| drift at 125 C (ring deck) | 8 ps | not run | 4 ps | 10 ps at tt, 5 ps at ff_cold |
| isf (impulse sensitivity, CTRL's pole) | 6 ps | 6 ps | 6 ps | none recorded at 50 steps a cycle (6.25 ps) |
| start_ring (ring and dividers) | 5.5 ps | 5.5 ps | 5.5 ps | 40 steps a cycle (7.8 ps) at tt and ss_hot |
| start_rails (bias after the rails) | 3.2 ns | 3.2 ns | 3.2 ns | 4 ns at ss_hot on the gmprop_copy_ratio fault's netlist |
| front (detector, sine stand-in) | 6 ps | 6 ps | 6 ps | none recorded at 50 steps a cycle |
| gmstep (gmprop's step response) | 25 ps | 25 ps | 25 ps | none recorded (MOS and the CTRL diode) |

The isf deck with idac's 63 cells written as six merged groups (commit 29c67ee,
doc/notes/loop-idac-merge.md) stopped once at 6 ps at tt, in the agree bench's fit (ten kicks,
24.987 ns, xring.xqst, at CTRL's current step; clean-clone run of .ci/run, 2026-12-22), after
running through in the model bench at all three corners twice and in the agree bench at ss_hot.
isf.sp went back to idac's own 63 cells, the deck that has not stopped at 6 ps, rather than to a
4.8 ps step for the merged one, which would have cost as much as the merge saved.

The comparator deck keeps its own 20 ps step, with no HBT in it and no stop recorded. The control
and noise decks run no transient. A drift end at the corner's own temperature is not run, so the
125 C deck has no step at ss_hot and the -40 C deck none at ff_cold.

## What was not run

The steps were set from the stops that these decks have shown, not from a stop rate over held-out
points: no deck of this bench was run at 16 or more held-out bands and codes a corner. The
isf and front decks have never stopped, so their steps are 50 steps a 3.2 GHz cycle rounded down,
not 0.8 of a known stop. The choice has to be made again whenever an HBT block changes.
