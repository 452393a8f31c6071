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
| isf (impulse sensitivity, idac's cells merged) | 4.8 ps | 6 ps | 6 ps | 6 ps at tt, with CTRL's step in the deck |
| ctrlstep (CTRL's step on the ring alone) | 4.8 ps | 6 ps | 6 ps | none seen; tt takes the isf deck's 4.8 ps |
| start_ring (ring and dividers) | 5.5 ps | 5.5 ps | 5.5 ps | 40 steps a cycle (7.8 ps) at tt and ss_hot |
| start_rails (bias after the rails) | 3.2 ns | 0.64 ns | 3.2 ns | 0.8 ns at ss_hot (doc/notes/model-start-rails-stops.md); 4 ns there on the gmprop_copy_ratio fault's netlist |
| front (detector, sine stand-in) | 6 ps | 6 ps | 6 ps | none recorded at 50 steps a cycle |
| gmstep (gmprop's step response) | 25 ps | 25 ps | 25 ps | none recorded (MOS and the CTRL diode) |

The isf deck with idac's 63 cells written as six merged groups (commit 29c67ee,
doc/notes/loop-idac-merge.md) stopped once at 6 ps at tt, in the agree bench's fit (ten kicks,
24.987 ns, xring.xqst, at CTRL's current step; clean-clone run of .ci/run, 2026-12-22), after
running through in the model bench at all three corners twice and in the agree bench at ss_hot.
isf.sp then went back to idac's own 63 cells at 6 ps.

CTRL's step has since moved to a deck of its own on the same circuit (benches/model/ctrlstep.sp,
doc/notes/model-ctrl-step.md), and isf.sp ends after its kick train with idac's cells merged. At
tt both decks take 4.8 ps, 0.8 of the step at which the merged deck stopped, since the stop came
at the current step that ctrlstep.sp now carries. At ss_hot and ff_cold neither deck has stopped,
and both keep 6 ps, under the ring deck's 6.4 ps at ss_hot.

The comparator deck keeps its own 20 ps step, with no HBT in it and no stop recorded. The control
and noise decks run no transient. A drift end at the corner's own temperature is not run, so the
125 C deck has no step at ss_hot and the -40 C deck none at ff_cold.

## Stop rates

Each deck ran at its fixed step at every corner over the twelve points of
benches/model/heldout.csv, bands 0 to 22 at codes other than 32 and the loop's 24 to 31, which
neither bench runs (`python3 benches/model.py --stop-rate DECK benches/model/heldout.csv`, the
corner's header and netlist from signoff's run folder, 2026-12-23, schematic). ctrlstep's points
each ran the warm-up of 6 ns and the stepped and unstepped runs of 27 ns; isf's the kicked and
free runs of about 48 periods. No run stopped.

| deck | corner | step | runs | stops | CPU-min |
|---|---|---|---|---|---|
| ctrlstep | tt | 4.8 ps | 36 | 0 | 20.61 |
| ctrlstep | ss_hot | 6 ps | 36 | 0 | 17.08 |
| ctrlstep | ff_cold | 6 ps | 36 | 0 | 27.99 |
| isf | tt | 4.8 ps | 24 | 0 | 13.76 |
| isf | ss_hot | 6 ps | 24 | 0 | 12.44 |
| isf | ff_cold | 6 ps | 24 | 0 | 13.09 |

## What was not run

The drift, start_ring and front decks' steps were set from the stops that they have shown, not
from a stop rate over held-out points. The front deck has never stopped, so its step is 50 steps a
3.2 GHz cycle rounded down, not 0.8 of a known stop. No deck was run at a larger step to find
where it stops. The choice has to be made again whenever an HBT block changes.
