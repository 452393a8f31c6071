# Model bench: CPU over its share

## What failed

The model bench took 17.5, 16.1 and 16.6 CPU-minutes at tt, ss_hot and ff_cold in the clean-clone
signoff run (2026-12-20), against a share of 13 a corner.

## Cause

The bench now prints each deck's CPU (`deck cpu_s:`). The table below compares two ss_hot runs of
the model bench (schematic, 2026-12-21): the faulted netlist with the bench as it was, and the
clean netlist with the changes below. The impulse-sensitivity deck did the same work in both, so
its rise from 130 to 178 s shows how much more loaded the machine was during the second run.
The faulted fit stopped before the model ran, so the model's time before is the clean-clone
run's.

| Deck                                  | Before, CPU s | After, CPU s |
|---------------------------------------|--------------:|-------------:|
| ring points and drift (ring bench)    |           233 |          360 |
| impulse sensitivity (isf)             |           130 |          178 |
| ring start-up (start_ring)            |           125 |           77 |
| detector (front, front_pden)          |            86 |           84 |
| bias after the rails (start_rails)    |            85 |           34 |
| gmprop and idac (ctrl)                |            57 |           74 |
| noise, comparator                     |            35 |           37 |
| the model itself (Python)             |           112 |          109 |

Three things were spent for nothing.

1. A transient stopped by 'timestep too small' runs again on a finer step, and the stopped run
   costs about as much as the one that passes. The ring's start-up run stopped at 40 steps a ring
   period at tt and ss_hot in the clean-clone run and passed at 57. At tt the stopped run spent
   188 s (wall, under CI's load) on 5.8 ns and the run at 57 steps 187 s on 11.1 ns.
2. The drift run at 125 C stopped at the ring bench's 10 ps step at tt, and at 10 and 7 ps at
   ff_cold, before it passed at 7 and 5 ps.
3. The drift runs one end at the corner's own temperature (125 C at ss_hot, -40 C at ff_cold).
   That run repeats the ring point already measured, and its ratio read exactly 1.000.

The bias runs after the rails stopped at 4 ns steps only on the faulted netlist (the "before"
column). A 2 ns step from the start gave no clear saving on the clean netlist, so the 4 ns step
stays.

## Fix

1. The ring's start-up run starts at 57 steps a ring period.
2. The drift run at 125 C starts at a 5 ps step. It still stopped once at 5 ps at ff_cold (faulted
   netlist) and passed at 3.5 ps, so these stops are not settled by the step alone.
3. The end at the corner's own temperature is not run, and its ratio is 1.

## Result

The clean ss_hot run above took 14.07 CPU-minutes of simulation and 15.88 with the model, against
16.1 in the clean-clone run. A clean tt run (model bench, schematic, 2026-12-21) took 12.08 and
13.85 (ring points 205 s, isf 173, front 97, start_ring 89, ctrl 63), against 17.5, with no stopped
run left at tt. The ring bench's code was being changed in the same tree at the time: with its
per-code nodesets the model bench's nine ring points took 273 to 282 CPU-s of sessions in place of
183 at ss_hot for the same stop times. The share of 13 CPU-minutes is still missed at tt and
ss_hot, and ff_cold was run only on the faulted netlist (14.04). The largest shares left are the
ring points, the impulse sensitivity (two runs of 48 ring periods, free and kicked) and the
model's temperature slide (about half of the model's time).

Two cuts were tried and dropped. Nodesets from one operating point made the control deck three
times slower (195 against 59 CPU-s), and separate or reordered Gm sweeps did not avoid the gmin
stepping at each trim change, which takes 41 of the deck's 59 s.

## The kick deck's two runs side by side (2026-12-22)

The impulse-sensitivity deck ran its free and kicked transients one after the other in one ngspice
process, the longest link of the bench's chain (ring points, then isf, then the detector's runs
and the model). benches/model/isf.sp now runs one of them, chosen by the parameter kicked, and
model.isf runs the two in folders isf and isf_free side by side, the kicked one in the calling
thread (the bench's longest chain). Each run is the transient it was. The model bench at tt by
hand (2026-12-22, schematic, 4 workers, beside the agree bench): isf 171.5 and isf_free 176.7
CPU-s against 324.4 for the one process, 12.85 simulation CPU-minutes against 12.06, every figure
equal to its printed digits, 8.71 minutes of wall time against 11.27. The saving is wall time
alone; the model and agree benches now share these runs as well (doc/notes/model-agree-shared-fit.md).

## CTRL's step on the ring alone, and the impulse-sensitivity deck cut to its train (2026-12-23)

CTRL's step moved from the impulse-sensitivity deck to a deck of its own on the ring alone
(doc/notes/model-ctrl-step.md), so isf.sp ends after its kick train, about 48 ring periods in place
of 48 periods and 25 ns, and takes idac's cells merged as the ring deck does. The new pair costs a
6 ns warm-up and two 27 ns runs. The isf and ctrlstep decks run at 4.8 ps at tt and the
bias-after-rails runs at 0.64 ns at ss_hot (doc/notes/model-step-choice.md,
doc/notes/model-start-rails-stops.md). No run is shared with another bench, so the bench's CPU is
its own at every corner.

The table compares the model bench at tt on the tree before these changes (commit cd86a9c) and
after, run one after the other on the same machine, one ngspice worker each (TARCS_WORKERS=1, the
kick and CTRL pairs side by side), schematic, 2026-12-23.

| deck | before, CPU s | after, CPU s |
|---|---:|---:|
| impulse sensitivity (isf, isf_free) | 182.7 | 44.8 |
| CTRL's step (ctrlstep_warm, ctrlstep, ctrlstep_free) | - | 86.2 |
| detector (front, front_pden) | 76.6 | 65.1 |
| ring points and drift (ring) | 56.2 | 54.7 |
| ring start-up (start_ring) | 21.8 | 24.9 |
| gmprop and idac (ctrl) | 22.9 | 22.7 |
| gmprop's step (gmstep) | 11.9 | 12.8 |
| bias after the rails (start_rails) | 11.1 | 17.9 |
| comparator, noise | 14.9 | 15.9 |
| simulation, CPU-min | 6.63 | 5.75 |
| the model itself, CPU-min | 1.33 | 0.53 |

The detector's runs did the same work in both, so their 65.1 against 76.6 s and the other decks'
few seconds either way show how much the machine's load moved between the two runs. The model's own
time fell with its temperature slide compiled (commit 0af0c49), not with these changes.

The 8 CPU-minutes asked of a corner are not shown. The clean-clone run of commit d46b718 took 17.93
at tt on a machine where the impulse-sensitivity pair alone took 173 CPU-s a run against 92 here,
so the simulation after these changes would come to about 11 CPU-minutes there. The largest shares
left are the CTRL step pair, the detector's ten windows, each of which starts with dynamic gmin
stepping at its operating point (about 2.6 CPU-s a window at tt), and the ring points.

A larger gmin factor (.options gminfactor=100 in every deck's setup) cut the detector's runs at tt
from 65 to 36 CPU-s with its figures equal to five digits, and changed nothing at ss_hot, but at
ff_cold it left the ring start-up run's operating point to ngspice's transient fallback, which
stopped. It was dropped, and run_deck now fails any deck whose operating point falls back to a
transient.

## The response averaged, gmprop's step cut to 10 ns (2026-12-23)

The response is now read over four records of about 20000 cycles a frequency, each against a run
on the same draws without the modulation, at the lowest and highest TRIM that each rate's cold
starts landed on, at 17 frequencies from 0.1 MHz (doc/notes/model-response-seeds.md). Those runs
go through the compiled lock gear, as the jitter runs now do too. gmprop's step is read over 10 ns
in place of 100 ns. The model bench at tt on the one-pair gmprop (TARCS_WORKERS=2, schematic,
2026-12-23) took 6.12 CPU-minutes: 5.14 of simulation, with gmprop's step at 1.2 CPU-s in place of
about 8 to 13, and 0.98 of the model. On the clean-clone run's saved tt parameters the model alone
took 0.563 CPU-minutes before the change and 1.203 after, where the old gmprop's 100 ns step
made the convolution ten times longer; on the same parameters with the one-pair gmprop's fields it
took 0.611 and 0.947.
