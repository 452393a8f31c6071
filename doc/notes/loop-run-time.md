# loop: the whole transistor loop does not fit 30 minutes a corner

What failed: the loop bench's 20 ns slice of the whole transistor loop at tt (every block on
transistors, the logic in d_cosim) took 226 s: 11 s a simulated nanosecond at 50 steps a ring
cycle. The whole run the plan asks for (60 reference cycles, the last 30 at 200 steps a cycle) would
take about 4.7 hours; even 45 cycles at 50 steps would take 85 minutes.

Cause: measured with ngspice's rusage on a 2 ns slice: 334 time points, 4 Newton iterations each,
16 ms an iteration, of which 12.6 ms is device loading, spread over every block (about 530 PSP
MOS, 77 VBIC npn13G2, 95 r3_cmc rppd). Swapping any one block for its stand-in (gmprop, div48,
idac, cmp, pulse, bias), the logic for fixed sources, or npn13G2's self-heating off, saved at most
a few percent each. idac had been the exception (doc/notes/idac-sim-cost.md) and was redesigned.

Fix: the specification's two-run form, as the plan and design-review R8 allow where the whole run
passes 30 minutes a corner; the bench decides from the slice's projection and prints both
(projected_run_min, and each run's time):
- settle: the ring and the dividers (and the ring's loads: bands, level shifters, buffers, driver)
  behavioural, the ring fitted at the corner to the transistor ring's frequency and gain at the
  two DAC codes around 3.2 GHz; every other block on transistors; 35 reference cycles from a phase
  error of at least 45 degrees: start_err_deg and wander_deg (the last 20 cycles);
- transistors: every block on transistors, started in lock (the settled code, and the settled
  phase plus 20 degrees), 10 reference cycles at 50 steps a ring cycle: count_err over those
  cycles, correction_deg (positive where the loop pulled the 20 degrees back), spur_dbc, power_mw
  and the pad swing over its last 8 cycles.
Each figure's run is printed beside the figures. Not done: the 200 steps a ring cycle over the last
30 cycles where the spur is taken (30 cycles at 200 steps would take about three hours); the spur
here comes from 8 cycles at 50 steps, a coarser estimate, and its row stays pending until a finer
run is affordable.

Later form of the bench (2026-12-20): the runs are plain decks under benches/loop/. A preset run
on the whole transistor deck (about 9 CPU-s a simulated ns at tt) gives the codes and the
behavioural ring's fit, a short lock-point run finds the detector's zero, and then the settling run
(about 3.5 CPU-s a ns), the transistor run and the spur run go side by side
(doc/notes/loop-spur-steps.md).

## Cost by run, after the preset change (2026-12-21)

At tt the bench had taken 105 CPU-minutes (preset 22.67, settle 30.64, transistors 24.05, spur
24.2) in 72 minutes of wall time. The preset had stepped three codes through one run of the whole
deck, 20 ns each, and run again where 3.2 GHz fell outside. The transistor and spur runs each ran
their own slice, the same deck to the same point.

Now each preset code runs from its own operating point to just past the second reference edge's
window (13.5 ns), two codes side by side, and the transistor and spur runs share one slice. The
table below gives the CPU-minutes of each part (loop bench, schematic, 2026-12-21, on a machine
shared with other runs). The tt figures come from two runs, one with the transistor run alone and
one with the settling and spur runs.

| part | plan | tt | ff_cold |
|---|---|---|---|
| preset: ring bench's lock point | | 2.98 | 2.81 |
| preset: code runs | | 11.68 (four codes, two rounds) | 6.92 (two codes) |
| preset, whole | 5 | 14.66 | 9.73 |
| settle | 23 | 30.86 | 31.36 |
| slice | | 2.9 | 2.33 |
| transistors, with the slice | 20 | 39.31 (a numerical stop at 77.5 ns and the rerun at 5.53 ps) | 28.42 |
| spur, without the slice | 22 | 19.92 | not run |
| bench, cpu_min and wall_min | 70 | not run whole | 69.53 and 38.03 |

The preset is still about three times its share. The ring bench's lock point alone takes about
3 CPU-minutes, and at tt the ring bench reads about four codes low, so a second pair of codes runs.
The settling run is 35 reference cycles of a deck that costs about 5 CPU-seconds a ns, and at
ff_cold the phase took 19 of them to settle from 87 degrees, so it was not shortened. The
transistor run's ten cycles took about 21.7 CPU-minutes at tt in the earlier run without a
numerical stop (24.05 with its slice), so it stays near its share only when no stop reruns it.

## Cost by block at the fixed 5 ps step (2026-12-21)

The whole transistor deck was timed with ngspice's rusage over a 3 ns slice from its operating point
(tt, band 11, code 37, PDEN high, RCBYP low, 5 ps), whole and with one block at a time swapped for
its stand-in. A block's share is the fall in device load time an iteration when it is swapped out.
The whole deck, after the idac and CML changes of the same day, took 632 time points and 2429
Newton iterations (3.84 a point), 35.4 s of device load in 46.0 s of transient: 14.6 ms of load an
iteration and 15.3 CPU-s a simulated ns, against the 4.5 that the CI budget needs.

The table below gives each block's share. The gmprop, pulse, bias and bank rows come from the same
slice on the netlist of that morning (14.0 ms an iteration, 4.47 iterations a point), before the
idac and CML changes; they were not run again.

| block swapped out | PSP devices | load an iteration | share of the load |
|---|---|---|---|
| div48 | 302 | 10.55 ms (from 14.6) | 28% |
| gmprop | 97 | 11.35 ms (from 14.0) | 19% |
| idac (three-device cell) | 201 | 12.71 ms (from 14.6) | 13% |
| pulse | 158 | 12.47 ms (from 14.0) | 11% (its stand-in's sharper edges added 20% more time points) |
| bias | 46 | 13.9 ms (from 14.0) | none an iteration, but 11% fewer iterations |
| lshv and the three band banks | 138 | 14.1 ms (from 14.0) | none |
| cmp and refrx | 42 | 14.2 ms (from 14.0) | none |
| the rest: ring (16 PSP, 32 VBIC), dividers, buffers, drv, dcc, ccspd, cml2cmos, the logic | | | about 30% |

Per device, gmprop's PSP cost about 27 us an iteration and div48's about 13 us, so gmprop's switch
trees and the divider's 302 devices are where a cut pays most. A 4/8 divider of that size, in a deck
whose only use of DIV is the count, is the largest single cost. At 15.3 CPU-s a ns the transistor
run's 113 ns cost about 29 CPU-minutes against its share of 12, and the spur run's 43 ns at
1.5625 ps more than its 10; the bench prints each run's CPU time (cpu_LABEL_min).

Since then gmprop went from 97 to 45 MOS devices (doc/notes/gmprop-one-pair.md), pulse from 158 to
61 (doc/notes/pulse-device-count.md) and div48 from 137 to 77 (doc/notes/div48-device-count.md);
the table above is that day's count. The loop bench took 33.5, 32.6 and 35.8 CPU-minutes at tt,
ss_hot and ff_cold with its still twin (clean-clone run of .ci/run of commit f10d398, 2026-12-23).
