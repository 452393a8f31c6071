# ringdrv: a fixed step a corner and rate, from stop rates

Each rate of the ringdrv deck runs 10 ns from its own operating point at a maximum step fixed in
advance for its corner and rate (benches/ringdrv/ringdrv.py, CHOICE). A transient that stops with
'timestep too small' fails the bench with its device and time, and no run is repeated. Each step is
at most 0.8 of the smallest step at which the deck has stopped at that corner, at either rate. The
3.2 GHz rate runs at 5 ps at every corner, which keeps 60 steps a cycle or more where the ring runs
fastest (3.32 GHz at ss_hot). A stop moves with any small change of the circuit, so the steps are
chosen again whenever an HBT block or the deck changes.

## Steps

The steps are given below with the smallest step at which the deck stopped at each corner, over
the runs listed further on.

| corner | 3.2 GHz | 1.6 GHz | smallest step stopped at | stops at the chosen steps |
|---|---|---|---|---|
| tt | 5 ps | 6 ps | 7.5 ps (3.2 GHz side, KLU deck), 8.75 ps with the sparse solver | 0 of 9 at each rate |
| ss_hot | 5 ps | 8 ps | 10 ps (3.2 GHz side, 5 of 9, both solvers) | 0 of 9 at each rate |
| ff_cold | 5 ps | 10 ps | none up to 12.5 ps (3.2 GHz side) and 15 ps (1.6 GHz side) | 0 of 9 at each rate |

ff_cold never stopped, so its 1.6 GHz step is the 10 ps that the earlier decks ran, 62 steps a
cycle, where 0.8 of the largest step run there would allow 12 ps. Nine points a rate bound the stop rate
only to some 10%, and the ten mismatch samples at each corner add 20 runs at the chosen steps.

## Runs

Every point is one rate alone, 10 ns from its operating point, at the bench's band and code 32
(the first point) or at one of the eight held-out points of that side (benches/ringdrv/heldout_3g2.csv
or heldout_1g6.csv, codes the bench never runs). The runs are
`python3 benches/ringdrv/ringdrv.py --points FILE --step-ps S --folder DIR` with signoff's
environment for the corner (the header and netlist that `signoff sim` wrote), two processes,
schematic, 2026-12-23. Each ladder went up from the chosen step until a step stopped. The table
gives the stops out of nine points at each step, with the sparse solver that the deck now uses.

| corner, side | 5 | 6 | 6.25 | 7.5 | 8 | 8.75 | 10 | 12.5 | 15 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 0 | | 0 | 0 | | 1 | | | |
| tt, 1.6 GHz | | 0 | | | 0 | | 0 | 0 | 0 |
| ss_hot, 3.2 GHz | 0 | | 0 | 0 | | 0 | 5 | | |
| ss_hot, 1.6 GHz | | 0 | | | 0 | | 0 | 0 | 6 |
| ff_cold, 3.2 GHz | 0 | | 0 | 0 | | 0 | 0 | 0 | |
| ff_cold, 1.6 GHz | | | | | 0 | | 0 | 0 | 0 |

The same ladders on the deck with KLU, before the solver change (doc/notes/ringdrv-ctrl-blocks.md),
are given below.

| corner, side | 5 | 6 | 6.25 | 7.5 | 8 | 8.75 | 10 | 12.5 | 15 ps |
|---|---|---|---|---|---|---|---|---|---|
| tt, 3.2 GHz | 0 | | 0 | 1 | | | | | |
| tt, 1.6 GHz | | 0 | | | | | 0 | 1 | |
| ss_hot, 3.2 GHz | 0 | | 0 | 0 | | 0 | 5 | | |
| ss_hot, 1.6 GHz | | 0 | | 0 | 0 | 0 | 0 | 0 | |
| ff_cold, 3.2 GHz | 0 | | 0 | 0 | | 0 | 0 | 0 | |
| ff_cold, 1.6 GHz | | | | | 0 | | 0 | 0 | 0 |

The stops at tt were band 9, code 8 at 4.48 ns (8.75 ps) and band 1, code 12 at 9.08 ns (7.5 ps,
KLU), both named in xband2.xb5.xcp, and band 35, code 50 at 8.50 ns in xring.xqst (12.5 ps, KLU).
At ss_hot the stops at 10 ps came between 0.50 and 1.19 ns in the ring's steering and helper
devices (xqst, xqdb, xs1.xq2) and the bias block's xqv, among them the bench's own point (band 3).
At 15 ps on the slow side, between 0.34 and 4.45 ns in xqst and xqdb, among them band 34.

## Cost

The duty loop settles with a time constant of about 5 ns, and a 10 ns run leaves about 0.16 points
of its settling on the nominal tt run (a 15 ns run read 49.88% at 10 ns and 50.04% at 15 ns with the
earlier deck), so the run length stays at 10 ns a rate. The bench with ten samples (signoff sim
signoff/tarcs.toml ringdrv --samples 10, schematic, 2026-12-23, two processes) cost the CPU below,
ngspice's with the script's own.

| corner | nominal run | a sample, mean | a corner, nominal and 10 samples |
|---|---|---|---|
| tt | 0.54 | 0.55 | 6.0 minutes |
| ss_hot | 0.40 | 0.46 | 5.0 minutes |
| ff_cold | 0.56 | 0.60 | 6.5 minutes |

The deck with the stand-in on CTRL cost 4.9 to 6.9 CPU-minutes a corner with its samples in the
clean-clone run of commit d46b718. gmprop, idac's core and two cell groups, and lshv add 163 PSP
devices, and the sparse solver costs more a run than KLU. The held-out runs of a single rate cost
0.28 to 0.36 CPU-minutes at 5 ps and 0.16 to 0.25 at the slow side's chosen steps.

## Earlier decks

The deck with the stand-in ran 5 and 10 ps at tt, 5 and 6 ps at ss_hot and 5 and 8 ps at ff_cold,
from stops at 6.25 ps (3.2 GHz, tt and ss_hot) and 12.5 ps (1.6 GHz, tt) of the deck before it, and
8 ps of the ring deck with its loads at ss_hot. Before that, each rate ran 15 ns at a fiftieth of
its period and at most 10 ps, one mismatch sample a corner gave no value (tt sample 8 stopped in
xring.xqst at 12.36 ns at 6.25 ps, and ss_hot sample 8 and ff_cold sample 5 found no operating point),
and the bench cost 15 to 23 CPU-minutes a corner (doc/notes/ringdrv-duty-mismatch.md).
