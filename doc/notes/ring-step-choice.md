# ring deck: a maximum step for each corner, from stop rates

The ring deck (benches/ring/ring.sp) runs each point at a fiftieth of its period, and never above a
maximum step fixed for its corner in benches/ringpoints.py (STEP_MAX_CORNER). A transient that stops
with 'timestep too small' fails the bench with its band, code, device and time, and no point is run
again. Each corner's step is at most 0.8 of the smallest step at which the deck has stopped at that
corner. It is judged by the stop rate over every point of the ring bench and the 16 points of
benches/ring/heldout.csv, whose codes (other than 0, 32 and 63) the bench never runs. A stop moves
with any small change of the circuit, so the steps are chosen again whenever an HBT block (ring,
cmlbuf, div2, drv, bias) changes.

## Steps

The steps and the stop rates behind them are listed below. A point below the cap runs at its own
fiftieth of a period, so "at the cap" counts the points that ran at the corner's step itself.

| corner  | step (ps) | smallest step stopped at (ps) | points run at this step | at the cap | stops |
|---------|----------:|------------------------------:|------------------------:|-----------:|------:|
| tt      | 8         | 10                            | 166                     | 120        | 0     |
| ss_hot  | 6.4       | 8                             | 167                     | 157        | 0     |
| ff_cold | 10        | none                          | 68                      | 32         | 0     |

No stop has been seen at any corner's step. At ff_cold no ring point has stopped at all, so its
step stays at the 10 ps that the dividers' and driver's edges need. The ff_cold rate rests on 68
points only: its bench was ended by hand after 68 of its 128 band ends, and its held-out points
were not run.
Zero stops in about 160 points bounds the rate only to a few percent, so these steps are checked
again at every landing.

## Runs

Every run below used the blocks as committed at b0afd7b (the CML blocks) and 308e918 (idac)
unless noted, schematic, 2026-12-21, two ngspice processes. The bench runs are `signoff sim signoff/tarcs.toml ring --corner CORNER`; the
held-out runs are `python3 benches/ringpoints.py benches/ring/heldout.csv --folder DIR` with
signoff's environment for that corner (SIGNOFF_HEADER, SIGNOFF_NETLIST and the rest, as the bench
gets them), and `--step-ps` for a trial step. `--tally RUN` reads the sessions of a run already made.

| run                                   | corner  | step (ps) | points | at the cap | stops | CPU-minutes |
|---------------------------------------|---------|----------:|-------:|-----------:|------:|------------:|
| bench, blocks in the working tree at 10:38 | tt | 10   | 84     | 40         | 1     | 22.0 (ended at the stop) |
| bench, blocks in the working tree at 11:06 | tt | 8    | 150    | 107        | 0     | 30.29       |
| bench                                 | ss_hot  | 6.4       | 151    | 141        | 0     | 72.72       |
| held-out                              | ss_hot  | 6.4       | 16     | 16         | 0     | 10.26       |
| bench                                 | tt      | 8         | 150    | 107        | 0     | 37.70       |
| held-out                              | tt      | 8         | 16     | 13         | 0     | 4.26        |
| bench, ended by hand after 68 of its 128 band ends | ff_cold | 10 | 68 | 32 | 0 | about 19 (68 points) |
| bench, idac's cells merged (commit 29c67ee, clean-clone CI, 2026-12-22) | tt | 8 | 150 | - | 0 | 21.57 |
| bench, idac's cells merged (same run) | ss_hot | 6.4 | 151 | - | 0 | 30.23 |
| bench, idac's cells merged (same run) | ff_cold | 10 | 160 | - | 0 | 25.63 |
| held-out, idac's cells merged (2026-12-22, one process) | tt | 8 | 16 | - | 0 | 2.97 |
| held-out, idac's cells merged (same day) | ss_hot | 6.4 | 16 | - | 0 | 3.66 |
| held-out, idac's cells merged (same day) | ff_cold | 10 | 16 | - | 0 | 3.10 |

The runs of 2026-12-22 are of the ring deck with idac's 63 cells written as six groups with m
(doc/notes/loop-idac-merge.md); their 'at the cap' column was not read. The stop at 10 ps at tt was band 34, code 0, in xdv1.xqds2 at 1.172 ns, during the first divider's
start-up.

## Earlier rates

Before the CML blocks' revision of 2026-12-21 (one-level div2 latches, decoupled bias nodes), ring
points with their loads at ss_hot stopped 8 of 8 at 10 ps, 7 of 8 at 8 to 9.5 ps and 0 of 12 at
7 ps, and twelve held-out points 7 of 12 at 8 ps and 0 of 12 at 7 ps, which set 6.4 ps there. At tt
one point of 84 stopped at 10 ps (band 34, code 0, in xdv1.xqds2 at 1.172 ns, with the blocks then
in the working tree), which set 8 ps. No ring point has stopped at ff_cold.
