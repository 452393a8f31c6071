# ring bench: a point cost 15 to 17 CPU-seconds, the bench about 50 CPU-minutes a corner

What failed: the standalone ring bench (benches/ring.py, tt, 2026-12-20, schematic), first full run
at 50 steps a ring cycle, a start-up of 2.5 cycles and 4 whole periods measured: 164 points at
17.2 s of analysis each on average (10 to 24 s), about 50 CPU-minutes against the 30 of the CI
budget. Eight points were rerun after a stop (doc/notes/ring-bench-timestep.md).

Cause: the deck holds about 560 MOS (idac 200, gmprop 98, the band banks 90, lshv 48) beside the
ring, the buffers, two dividers and the driver, so a Newton iteration costs about 4.4 ms with the
machine quiet and more when the other benches share it. Three things multiplied that:

- The operating point of every point took about 570 iterations (plain Newton fails, then gmin
  stepping), 2.5 s.
- In the slow bands a step of a fiftieth of the ring period (up to 19 ps) under-resolves the
  dividers' and the driver's own edges: 8 iterations a step against 4 at 10 ps (band 63, code 0:
  22 s at 19 ps, 15.5 s at 10 ps, 24 s at 13 ps).
- ngspice's default vntol (1 uV) and abstol (1 pA): about 6 iterations a step.

Fix, with what each costs in accuracy:

| change | saving | accuracy |
|---|---|---|
| .nodeset from one operating point at band 32, code 32 (band bank, level shifters and DAC cells left free) | 570 to about 60 op iterations | none: the nodeset only starts the Newton iteration |
| step the smaller of a fiftieth of the estimated period and 10 ps | about 30% in the slow bands | none (more steps a cycle there) |
| vntol 10 uV, abstol 100 pA | 8 to 40% of the iterations (two trial runs) | under 0.01% of f (same point, both ways) |
| start-up 1.6 cycles from a 20 fC kick, 3 whole periods | 20% | the fastest band settles with a decaying wobble of about 0.8% and 9 cycles; its first periods read up to 0.5% off, the slow bands under 0.05% |
| mid-code (32) only where the band rule looks, under every reading of its counts | about 40 of 64 | none |

A step of 2.5 ps instead of 5 ps moves band 0, code 63 by 0.1%.

## Sessions and a measured time base

A tt run of 155 points (bench ring, schematic, 2026-12-20, with the loop bench sharing the machine)
cost 31.99 CPU-minutes and 9.1 minutes of wall time, against 42.4 before. Two changes gave it, as
listed below with what each costs in accuracy.

| change | saving | accuracy |
|---|---|---|
| up to 6 points a ngspice session: one parse, then the band and code sources altered and the transient run again from the control section (band bits and thermometer inputs decoded from one source each by ideal B sources) | 2.9 s of parsing a point | none: the same deck, operating point and nodeset at every point |
| bands 0, 21, 42 and 63 measured first; every other point's period interpolated from them and the band's own codes, and the run sized with 4% slack in place of 20% | about 12% of the transient | none: a run that ends before its last crossing is run again with 20% slack |

The figure is still above the 30 CPU-minutes of the budget under load; a quiet machine gave 8 to 9
CPU-seconds a point in single sessions, about 23 minutes for the bench.

## Larger sessions, finer retries

Sessions now hold up to 16 points, and a point that stops is run again at 0.7, 0.5 and 0.35 of its
step (at ss_hot the stops pass on a finer step, doc/notes/ring-ss-hot-stop.md). A tt run of 153
points with the loop bench sharing the machine (bench ring, schematic, 2026-12-20) cost 33.00
CPU-minutes and 9.91 minutes of wall time, with 6 retries under the old ladder. That is still above
the 30 CPU-minutes a corner of the budget.

## Operating points from a nodeset of the point's own code group

What failed: the clean-clone signoff run of 2026-12-20 (schematic, three workers beside the other
benches) took 45.45 CPU-minutes at tt, 59.16 at ss_hot and 40.45 at ff_cold, against 30 a corner.

Cause: one session of four tt points (bench deck by hand, schematic, 2026-12-21, machine lightly
loaded, old nodeset) shows where a point's time goes. The operating point of every point costs
about 40 ms a Newton iteration against under 6 ms in the transient, and it took 31 to 78 iterations,
a quarter of the point's time in the fast bands. The measurements are listed below.

| point            | op iterations | op (s) | steps | transient iterations | transient (s) |
|------------------|--------------:|-------:|------:|---------------------:|--------------:|
| band 0, code 0   | 61            | 2.46   | 319   | 1221                 | 6.76          |
| band 0, code 63  | 78            | 3.86   | 319   | 1197                 | 7.01          |
| band 63, code 0  | 31            | 1.26   | 560   | 2216                 | 12.72         |
| band 32, code 32 | 57            | 2.92   | 360   | 2232                 | 12.93         |

The shared nodeset left the band bank, the level shifters and the DAC free. Operating points of
band 0, code 0 with other nodesets show which nodes cost the iterations, as listed below.

| nodeset                                                      | op iterations |
|--------------------------------------------------------------|--------------:|
| shared (band bank, level shifters, DAC free)                 | 61            |
| the point's own operating point, whole                       | 11            |
| the same with the band bank free                             | 26            |
| the same with one level shifter bit free                     | 57            |
| operating point at band 32, code 0, whole                    | 20            |
| operating point at band 0, code 63, whole                    | 522           |

A free level shifter costs about 40 iterations, a band bank in the wrong state only a few, and a DAC
in the wrong state sends the iteration into gmin stepping.

Fix: the bench takes operating points at band 32 and codes 0, 32 and 63, and runs every point in a
session of its nearest code, with that operating point whole as its nodeset (the band and code
sources' own nodes excepted, which KLU cannot hold). A point's operating point then takes 20 to 26
iterations (25 at band 11, code 33 and 85 at band 5, code 26, both from code 32). nodeset.sp, which
the loop bench reads, is written as before from the code-32 operating point. A round's points are
not split into sessions of fewer than four, which saves parses in the band rule's small rounds.

The figures stay as they were, because the nodeset only starts the Newton iteration. The tt run
below gave the clean-clone figures exactly, and its 154 frequencies differ from the clean clone's
by 0.01% rms and 0.06% at most, the effect of a slightly different step where the period estimate
differed.

## Two measured periods: rejected

A tt run with two periods measured in place of three cost 31.17 CPU-minutes, but moved the figures
more than their spread. f_high_ghz fell from 4.5255 to 4.5051 and headroom_pct from 5.81 to 5.44,
and the headroom at 2.4 GHz alone from 7.47 to 5.97. The frequencies moved by 0.44% rms, and those
of bands 16 to 31 by 0.55% on average. The dividers load the ring in a pattern that repeats every
four periods, so a two-period window reads whichever half of it follows the start-up. Three periods
stay.

## A longer step at ss_hot: rejected

The 7 ps ceiling at ss_hot makes the slow bands run at up to 148 steps a cycle. Eight points of
bands 12 to 63 at ss_hot (outside signoff, the bench's time base, 2026-12-21) were run at a 10 ps
ceiling, and 6 of 8 stopped with 'timestep too small'. Eight more at 8.5 ps gave 7 stops, some
again on the finer retry. The ceiling stays at 7 ps (doc/notes/ring-ss-hot-stop.md).

## Results

The runs below are bench ring through signoff, schematic: the clean clone's (2026-12-20) with three
workers, the others (2026-12-21) with two (RING_WORKERS=2) while three to six ngspice runs of other benches
shared the eight cores. A point's CPU time grows with that load, so the figures compare only
roughly. Retries count stopped points run again on a finer step.

| run                                   | corner | points | retries | CPU-minutes | wall (min) |
|---------------------------------------|--------|-------:|--------:|------------:|-----------:|
| clean clone, shared nodeset           | tt     | 154    | 3       | 45.45       | 31.40      |
| clean clone, shared nodeset           | ss_hot | 155    | 1       | 59.16       | 37.60      |
| clean clone, shared nodeset           | ff_cold| 150    | 0       | 40.45       | 29.41      |
| code-group nodesets                   | tt     | 154    | 3       | 38.46       | 20.11      |
| code-group nodesets, two periods      | tt     | 154    | 5       | 31.17       | 17.74      |
| code-group nodesets                   | ss_hot | 155    | 2       | 75.82       | 43.29      |

The ss_hot run gave the clean clone's figures exactly (its frequencies differ by 0.004% rms), but
cost more CPU time than the clean clone. Both ran about 82,000 to 83,000 time steps in all, at 43 ms
of CPU a step in the clean clone and 55 ms here, so the machine's load, not the bench's work, set
the difference. The nodesets save about 2 s a point, under a tenth of an ss_hot point, whose 7 ps
ceiling makes it run about 530 steps.

The bench is still above 30 CPU-minutes at tt and ss_hot. Every cut that is left changes the
measurement: the window (which two periods alias), the step ceiling (which stops at ss_hot) or the
set of points (the overlap needs both ends of every band).

## Fixed steps, no reruns, and where a point's time goes

What failed: with every retry round removed and each corner's step fixed in advance
(doc/notes/ring-step-choice.md), the bench still costs more than the 25 CPU-minutes a corner of the
CI budget, and at ss_hot more than twice that.

Cause: one session of four tt points (bands 0, 21, 42 and 63 at code 0, the deck by hand with the
blocks of that morning, 2026-12-21, ngspice's own counters) shows where the time goes. The transient
is about 95% of a point, and the matrix load, that is the device evaluations, is 92% of the
transient. A step takes 4 to 6.5 Newton iterations at 6.6 to 7.3 ms each. The deck holds 522 PSP
devices, and 392 of them sit in blocks whose inputs do not move during a point: idac 201, gmprop 97,
lshv 48 and bias 46. At about 13 us a device and iteration they take about 5 ms of every iteration.
The bench cannot cut them, because the row's deck carries each block as drawn.

At ss_hot a second cost appears with the CML blocks of 11:38 (one-level div2 latches on an
AC-coupled clock). Every point's operating point falls into dynamic gmin stepping although its
nodeset comes from the operating point of its own code group, and the reference operating points at
band 32 report a singular matrix at xdv2.ckp1 or xdv2.nb first. A session's analysis time is then
about twice its transients' (549 s against 289 s for sixteen points), so the operating points take
about half of the 72.72 CPU-minutes of that run. The reference operating points at tt fall into gmin
stepping too.

Fix: the cuts below keep what the figures mean. The effect of each was measured on single points
(tt, the deck by hand, 2026-12-21).

| change | saving | effect on the figures |
|---|---|---|
| abstol 100 pA to 1 nA (a cell is 4 uA) | 27% of the Newton iterations at band 21, 2% at band 63; 12% of the two points' time | f moved 9 ppm at band 21 and not at band 63 |
| no lock-point rounds at 3.2 GHz (the loop bench finds its own) | 2 to 4 points and two rounds of sessions | none on the four rows |
| a period estimate from neighbouring bands at the same code, and slack by source (1.04 within a band, 1.05 across bands, 1.2 from the table) | none, a guard: at ss_hot the DAC spans about 10.6% of f against the table's 13%, so a code-63 period scaled from code 0 came out about 2% short | none |

The changes below were tried and rejected.

| change | saving | reason |
|---|---|---|
| three periods from the first crossing of either sign (3.5 periods after the start-up in place of 4) | 9% | f moved -0.44% at band 0 and +0.35% at band 42: the window's phase against the dividers' four-period pattern |
| reltol 2e-3 | 8% | f moved 18 ppm, and a tolerance moves the stop edge: the step rates were run without it |
| abstol 10 nA | none | more iterations at band 21, f moved 100 ppm |

## Results with fixed steps

The runs below are bench ring through signoff (schematic, 2026-12-21, two workers, with the other
benches keeping the eight cores busy).

| run                                              | corner  | step (ps) | points | stops      | CPU-minutes | wall (min) |
|--------------------------------------------------|---------|----------:|-------:|------------|------------:|-----------:|
| before: code-group nodesets, retry rounds        | tt      | 10        | 154    | 3 rerun    | 38.46       | 20.11      |
| before: code-group nodesets, retry rounds        | ss_hot  | 7         | 155    | 2 rerun    | 75.82       | 43.29      |
| either-sign window, blocks of the morning        | tt      | 8         | 150    | 0          | 30.29       | 16.95      |
| fixed steps                                      | ss_hot  | 6.4       | 151    | 0          | 72.72       | 39.95      |
| fixed steps                                      | tt      | 8         | 150    | 0          | 37.70       | 20.54      |
| fixed steps, ended by hand after 68 points       | ff_cold | 10        | 68     | 0          | about 19    | 11         |

The figures of the last runs are listed below.

| corner | f_low_ghz | f_high_ghz | overlap_pct | headroom_pct |
|--------|----------:|-----------:|------------:|-------------:|
| tt     | 1.0897    | 4.4046     | 75.32       | 5.52         |
| ss_hot | 0.9368    | 3.6414     | 72.39       | 3.57         |

The CPU time of a step follows the machine's load, which was heavier in the fixed-step runs than in
the earlier ones, so the rows compare only roughly. At tt the 8 ps step adds steps in bands 15 to 63
against the earlier 10 ps.

The bench is above 25 CPU-minutes at tt and ss_hot, and at ff_cold its first 68 points already took
about 19. The places left to cut are in the blocks and
the operating point, not in the bench's window or points: the static blocks' PSP count (the DAC's
cells, gmprop's switch trees) and the gmin stepping of every operating point since the one-level
div2.
