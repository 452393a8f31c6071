# ring deck: at ss_hot every operating point fell into gmin stepping despite its nodeset

What failed: the ring bench cost 61.5 CPU-minutes at ss_hot against 25 a corner, and every point's
operating point ran ngspice's dynamic gmin stepping although each session includes the whole
operating point of its own code group as a nodeset. At tt the same nodesets start Newton's method
directly.

## Cause

The runs below are single operating points of the ring deck (op only, band 32, code 0, the deck by
hand on the netlist of 2026-12-21, schematic, ss_hot unless named), all with the deck's tolerances.

| start                                                        | iterations | op (s) | gmin stepping |
|--------------------------------------------------------------|-----------:|-------:|---------------|
| no nodeset                                                   | 558        | 3.8    | yes           |
| its own operating point as nodeset (wrnodev, 6 digits)       | 650        | 13.2   | yes           |
| the same at 15 digits                                        | 650        | 10.4   | yes           |
| the same, itl1 = 1000                                        | 1550       | 52.0   | yes           |
| the same without the sources' nodes, without div2, top level only | 650 to 957 | 12 to 24 | yes     |
| ss models at 27 C, its own nodeset                           | 11         | 0.4    | no            |
| tt models at 125 C, its own nodeset                          | 570        | 9.4    | yes           |
| tt, its own nodeset                                          | 11         | 0.4    | no            |

Every netlist node is in the nodeset, and neither the div2 latches, the band banks nor another
band or code sets the failure: an operating point started from its own exact solution does not
converge by Newton's method at 125 C, at either process corner. Decks cut down block by block kept
the failure down to the ring alone (IB and CTRL from ideal sources), and then to the ring's fast
tail reference: an npn13G2 diode with its beta helper, fed 85 uA, four devices in all. That
reference steps at 125 C from its own nodeset, and converges from it without gmin stepping (17 and
26 iterations) with the kit's VBIC card copied and rci set to 0, or hrcf set to 1e-3 (diagnosis
only, the kit is unchanged).

ngspice starts every operating point with each device's junction state reset (MODEINITJCT) and
holds the nodeset nodes while the rest settle. The intrinsic collector node of each npn13G2
(collCI of its VBIC instance) is no netlist node: wrnodev does not write it, and a .nodeset on it
is ignored as a non-existent node. It starts from the reset state, and at 125 C the iteration
through the intrinsic collector resistance does not settle within the iteration limit.

The nodeset also made each attempt dearer. While ngspice holds a nodeset it clears the node's row
by looking up every node in the sparse matrix, for every nodeset node and every iteration: the
matrix load took 10.5 s of a 10.9 s operating point, about 80 ms an iteration while the nodeset
is held against about 4 ms without it. The 100 plain Newton iterations and the start of gmin stepping both ran so.

## Fix

The bench runs the code-32 reference operating point once more from its own nodeset. Where that
run needs gmin stepping, the corner's sessions include no nodeset and set noopiter, so each
operating point goes straight to gmin stepping at the cheap iteration. Elsewhere (tt, ff_cold) the
sessions start from their nodesets as before. Every operating point reached the same solution
either way, within 2e-10 V on every node (noopiter with and without the nodeset, against the
default). The deck prints each point's running iteration totals, the bench reports the mean
Newton iterations of an operating point (op_iter_mean) and the count that needed gmin stepping
(op_stepped), and a session whose operating point fell back to ngspice's transient start fails,
because that start is no DC solution.

The options below were tried and rejected, as listed.

| change                                    | result                                               |
|-------------------------------------------|------------------------------------------------------|
| gshunt 1e-12 or 1e-10                     | still gmin stepping, 646 to 650 iterations           |
| gminfactor 100                            | 634 iterations, 8.2 s                                |
| spice3 gmin stepping (gminsteps = 3)      | failed, then source stepping: 581 iterations, 16.5 s, and 0.2 mV off on gmprop's nodes |
| source stepping alone (gminsteps = 0)     | failed, and so did ngspice's transient start         |

## Results

The runs below are eight points (bands and codes 0/0, 21/0, 63/0, 5/26, 11/33, 32/32, 0/63, 42/63)
through the bench's own point runner outside signoff (schematic, netlist frozen on 2026-12-21, two
workers, period estimates from the table in both runs so that each point keeps its step and stop).
Other benches shared the machine, so CPU time per iteration varied by up to 30% between runs; the
iteration counts compare exactly.

| corner | run    | op iterations a point | op CPU a point (s) | stepped | transient (s) | run CPU (s) |
|--------|--------|----------------------:|-------------------:|--------:|--------------:|------------:|
| ss_hot | before | 647 to 650            | 13.2               | 8 of 8  | 113.9         | 242.0       |
| ss_hot | after  | 531 to 534            | 4.2                | 8 of 8  | 125.4         | 201.7       |
| tt     | before | 11 to 26              | 0.64               | 0 of 8  | 99.2          | 122.8       |
| tt     | after  | 11 to 26              | 0.86               | 0 of 8  | 129.6         | 162.0       |

The run CPU holds the reference operating points and, after the fix, the probe run (parse and
operating point, about 14 s at ss_hot and 2 s at tt). Every point line (f, CTRL sink, CTRL, end time) is the same before and after
at both corners. At ff_cold (op only, 2026-12-21) the reference converged from its own nodeset in
11 iterations, and band 0 and band 63 at code 63 from the code-63 nodeset in 32 and 25.

At about 9 s saved a point, a whole ss_hot run of about 130 points should fall by about 19
CPU-minutes. It stays above 25 CPU-minutes, and its operating points still take gmin stepping
(about 530 iterations each), which no nodeset can avoid at 125 C with this kit's npn13G2.
