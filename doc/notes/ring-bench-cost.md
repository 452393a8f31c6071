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
