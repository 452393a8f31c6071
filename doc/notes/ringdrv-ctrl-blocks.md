# ringdrv: gmprop, idac and lshv on transistors

What failed: the ringdrv deck sank the ring's CTRL current from one controlled source, 7.8 times
IBDAC with 65 fF, in place of idac and gmprop, and drove the band bits through 1 kohm to a rail in
place of lshv. That is a stand-in between the IP's blocks, so the duty rows rested on a fixture
(signoff/pending: ringdrv-ctrl-sink).

## Fix

The deck (benches/ringdrv/ringdrv.sp) now carries every block between the bias block and the ring
on transistors, as the loop holds them in lock. The blocks on CTRL and on the band bits are listed
below.

| block | connection in the deck |
|---|---|
| bias | IBGM into gmprop and IBDAC into idac, from the block itself |
| gmprop | SP and SN from the held detector (PDEN low, window shut), whose leak holds both at VCM, and TRIM = 5 through 1 kohm a bit |
| idac | idac_core with RCBYP low (the RC in, as after the handover), and its cells as two instances of idac_cell (m = code on, m = 63 - code off), each input through 1 kohm / m |
| lshv | B5..B0 decoded from the band at 1.2 V, through 1 kohm a bit, and BH5..BH0 to the three bandcap instances |

A 0 V source between CTRL and the ring probes the sink, which the bench prints as sink_3g2_ua and
sink_1g6_ua beside the duty.

### Merged cells under mismatch

The duty_mismatch row runs the deck with the kit's mismatch models. The kit writes each MOS draw
as agauss(0, sigma / sqrt(m w l)) with the instance's m, and ngspice passes an instance's m down
to the devices inside, so a group of m cells draws the mean of m cells and the DAC's current
keeps its spread. The 2 nm length draw does not scale with m, which is 0.05% of a cell source's
4 um. The check below ran idac alone (op, tt with MOS mismatch, IBDAC an ideal 20 uA, CTRL held at
1.4 V, code 32, seeds 1 to 24, 2026-12-23).

| idac written as | mean sink | sigma |
|---|---|---|
| 63 cells | 140.65 uA | 1.95 uA |
| two merged groups | 140.68 uA | 2.02 uA |

### A command bench in place of a deck bench

signoff requires a deck bench to instantiate every cell that it lists, and the merged DAC
instantiates idac_core and idac_cell, never idac. The bench is therefore a command bench,
benches/ringdrv/ringdrv.py, which writes setup.sp (the corner's header and netlist, the code, and
each rate's band and step) beside a copy of the deck, runs it through benches/spice.py and reduces
the two records with benches/ringdrv/duty.py. The band and step of each corner are a table in the
script, and a corner that is not in it fails the bench. With --points, --step-ps and --folder the
script runs held-out points one at a time for the stop rates (doc/notes/ringdrv-fixed-step.md).

## The operating point at ss_hot

The first run with the ten samples (KLU, 2026-12-23) lost ss_hot sample 4, with no transient run.
Its operating point failed through dynamic gmin stepping, true gmin stepping, source stepping and
ngspice's transient start, with "singular matrix" on gmprop's string (xs9's internal node) and
trim tree (the noise nodes of xv19, xv28 and xv29). The step does not reach the operating point.

Operating points alone (the deck's op at band 3, ss_hot with mismatch, seeds 1 to 40) gave the
failure counts below. Each change moved which seeds failed, without clearing them.

| change, against the deck's options (KLU, noopiter) | failed |
|---|---|
| none | 3 of 40 (seeds 4, 29, 39) |
| gminfactor 3 | 2 of 40 (6, 34) |
| gminfactor 5 | 1 of 40 (10) |
| gmin 1e-11 or 1e-10 | 2 of 40 (29, 39) |
| RCBYP high | 2 of 40 (29, 39) |
| gshunt 1e-12, itl1 1000, or spice3 gmin stepping (gminsteps 20) | seed 4 still failed (seed 4 alone run) |
| ngspice's transient start with a 1 us supply ramp | 3 of 3 (seeds 4, 29, 39) |
| the default sparse solver in place of KLU | 0 of 40 |

The same operating points at tt and ff_cold failed 0 of 40 with KLU and 0 of 20 with the sparse
solver. Where both solvers converged (37 seeds at ss_hot), CTRL agreed within 0.5 uV. The deck now
uses the sparse solver, which costs about 10 to 30% more CPU a run than KLU did. Its steps were
chosen again on the sparse deck (doc/notes/ringdrv-fixed-step.md).

## Results

The bench with ten samples at each corner (signoff sim signoff/tarcs.toml ringdrv --samples 10,
schematic, 2026-12-23, two processes) gives the figures below. Every sample ran at every corner.

| corner | duty at 3.2 / 1.6 GHz | samples, worse rate | f (band), GHz | CTRL sink | CPU, 11 runs |
|---|---|---|---|---|---|
| tt | 49.882%, 49.754% | 49.324 to 50.270% (sigma 0.27) | 3.092 (11), 1.561 (44) | 155.96 uA | 6.0 minutes |
| ss_hot | 49.905%, 49.804% | 49.293 to 50.567% (sigma 0.37) | 3.320 (3), 1.605 (34) | 170.58 uA | 5.0 minutes |
| ff_cold | 49.950%, 49.787% | 49.349 to 50.305% (sigma 0.27) | 3.148 (17), 1.579 (56) | 157.79 uA | 6.5 minutes |

The stand-in had sunk 156 uA at tt, and the ring ran at 3.091 and 1.559 GHz there. With the blocks
in place the frequency at each band moved by 0.05% at tt, -0.8% at ss_hot and +1.1% at ff_cold at
3.2 GHz, so the bands and code 32 stay. Over the samples the sink spreads by 3 to 6 uA (one sigma)
and the 3.2 GHz rate by 0.03 GHz. The lowest swing over the samples is 266.6, 310.9 and
248.4 mVppd at tt, ss_hot and ff_cold. The devices and their order changed, so these samples are
other draws than the stand-in's.

With tests/faults/dcc_sense_crossed.patch applied to a copy, the nominal tt run reads 64.146% at
3.2 GHz and 58.328% at 1.6 GHz (schematic, 2026-12-23), so the duty row still catches it.
