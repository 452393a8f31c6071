# ring: 64 bands, dummy taps with the detector's gate load, self-heating off

What failed: with 32 bands the fastest band pair stepped 5.8% of f against a DAC span of 11.7%, so a
3.2 GHz lock code sat at best 2.9% of f from a DAC rail. The dummy taps on ring stages 2 and 3
carried 100 fF into 5 fF where the detector loads stage 1 with 100 fF into about 40 fF of gates. The
ring bench loaded the two buffers with 1 kohm resistors instead of the divider and the driver, and
the loop's slice at ss_hot stopped in the ring's npn13G2.

Cause: a binary bank of 31 units of 16.6 fF, a 5 fF capacitor standing for the detector's gates, a
preset deck taken over from the loop bench, and the kit's self-heating node on the ring's npn13G2.

Fix: B[5:0]. bandcap has six bits of 8.3 fF units (63 units, the same 0.52 pF in half the step) with
half-width switches, lshv six shifters, and tarcs.sp passes B5..B0 to them. The dummy taps of stages
2 and 3 carry the detector's own NMOS (11u/0.13u) and PMOS (16.5u/0.13u) on a gate node biased at
0.6 V through 50 kohm, with their sources and drains at local 1.2 V and 0 V rails made from VDD25 by
an rppd divider, so they track the detector over corners. Every npn13G2 of the ring runs with
selft=0. The ring bench (benches/ring.py, deck benches/ring/ring.sp) stands alone and loads the ring
with its real taps: the detector on stage 1, the divider's buffer into div2 and a second div2 on
stage 2, the driver's buffer into drv with its bondpads, 100 ohm and 1 pF a side on stage 3.

Result (bench ring, schematic, 2026-12-20), given in the table below.

| figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| f_low_ghz (band 63, code 0) | 1.0669 | 1.2775 | no figure |
| f_high_ghz (band 0, code 63) | 3.9099 | 4.7729 | no figure |
| overlap_pct (worst pair, bands 3 and 4) | 76.27 | 78.78 | no figure |
| step_fast_pct | 2.53 | 2.72 | no figure |
| span_fast_pct | 12.44 | 14.78 | no figure |
| headroom_pct | 5.31 | 5.86 | no figure |
| CTRL sink, uA | 16.6 to 283.6 | 15.2 to 287.4 | |
| CTRL, V | 1.135 to 1.763 | 1.255 to 1.819 | |
| cpu_min, wall_min | 42.4, 11.7 | 36.2, 10.5 | |

Headroom at each rate, the worst over every reading of the band rule's DIV counts, is given below
with the band and lock code of the nominal reading.

| rate | tt headroom, band, code | ff_cold headroom, band, code |
|---|---|---|
| 1.6 GHz | 5.52%, 39, 29.6 | 6.02%, 52, 31.0 |
| 2.0 GHz | 5.47%, 26, 29.2 | 6.98%, 37, 33.8 |
| 2.4 GHz | 5.33%, 17, 27.9 | 5.86%, 26, 29.7 |
| 2.8 GHz | 6.50%, 11, 31.4 | 6.22%, 19, 35.1 |
| 3.2 GHz | 5.31%, 6, 34.7 | 6.50%, 13, 34.0 |

At 3.2 GHz the lock code lies between measured codes 34 and 35: 3.19558 and 3.20190 GHz in band 6 at
tt, 3.19987 and 3.20730 GHz in band 13 at ff_cold.

The figures carry the bench's own error (doc/notes/ring-bench-cost.md). Two tt runs that differed
only in the periods measured (4 after 2.5 cycles, 3 after 1.6) read band 5 and 6 up to 0.46% apart,
so the 3.2 GHz choice moved from band 5, code 23.2 to band 6, code 34.7 and its headroom from 4.82%
to 5.31%. The ss_hot run has no figure: its transients stop in the ring's npn13G2
(doc/notes/ring-bench-timestep.md). The CPU time stays above the 30 minutes a corner of the budget.

## Fixed capacitance 80 fF

With 110 fF on each ring node band 0 reached only 3.23 GHz at ss_hot in single runs, 1% above the
top rate, where the range budget asks for 3.55 GHz. xcfp and xcfn are now 80 fF. The results of
the ring bench (schematic, 2026-12-20) are given below; ss_hot comes from single runs of the bench's
deck, because the bench still stops there (doc/notes/ring-ss-hot-stop.md), and ff_cold was not run
again.

| figure | tt | ss_hot (single runs) |
|---|---|---|
| f_low_ghz (band 63, code 0) | 1.1197 | no figure |
| f_high_ghz (band 0, code 63) | 4.5266 | 3.734 |
| band 0, code 0, GHz | 4.0725 | 3.429 |
| overlap_pct (worst pair, bands 3 and 4) | 71.60 | no figure |
| step_fast_pct | 2.65 | no figure |
| span_fast_pct | 11.15 | 8.9 |
| headroom_pct | 5.84 | no figure |
| cpu_min, wall_min | 33.00, 9.91 | |

Headroom at each rate at tt, the worst over every reading of the band rule's DIV counts, is given
below with the band and lock code of the nominal reading.

| rate | headroom | band | code |
|---|---|---|---|
| 1.6 GHz | 6.29% | 44 | 34.4 |
| 2.0 GHz | 6.67% | 31 | 32.6 |
| 2.4 GHz | 7.50% | 22 | 30.5 |
| 2.8 GHz | 5.84% | 16 | 35.8 |
| 3.2 GHz | 5.87% | 11 | 32.9 |

At 3.2 GHz the lock code lies between codes 32 and 33 of band 11: 3.19380 and 3.20071 GHz. The
DAC spans only 8.9% of f in band 0 at ss_hot against 11.2% at tt, so the headroom at ss_hot rests
on a band step well under that span there.
