# ringdrv: a fixed step a corner, and a cost of 8 CPU-minutes a corner

What failed: the ringdrv bench ran each rate 15 ns at a fiftieth of its period, at most 10 ps, and
one mismatch sample a corner gave no value: tt sample 8 stopped with 'timestep too small' in
xring.xqst at 12.36 ns of the 3.2 GHz run (6.25 ps), ss_hot sample 8 and ff_cold sample 5 found no
operating point (doc/notes/ringdrv-duty-mismatch.md). With its samples it cost 15 to 23
CPU-minutes a corner (about 65 for the three), against 8 a corner in the budget. The deck could
also rerun a rate once at another band.

Cause: the step at 3.2 GHz was at the smallest step at which the deck had stopped at tt, not below
it. Most of the cost was in the blocks that only set CTRL's current: idac (63 cells, about 200 PSP
devices) and gmprop (97 PSP devices), which the deck ran at a fixed code and zero input, and lshv
(48 PSP devices), which holds six static bits.

Fix: the deck is now the ring with its three bandcap, its taps (ccspd on stage 1, the divider's
cmlbuf into the first div2, the driver's cmlbuf, drv with its pads and 100 ohm, dcc), and the
bias block. idac and gmprop stand in as one current sink on CTRL that copies IBDAC 7.8 times
(156 uA at tt, the two blocks' own sink at code 32 with gmprop balanced), with their measured
65 fF of output capacitance. lshv stands in as its output inverters' 1 kohm to VDD25 or VSS. The
band is fixed for each corner and rate, with no second run. Each rate runs 10 ns from its own
operating point at the step given below, fixed in advance.

| corner | 3.2 GHz | 1.6 GHz | smallest step at which a ringdrv or ring deck has stopped there |
|---|---|---|---|
| tt | 5 ps | 10 ps | 6.25 ps at 3.2 GHz and 12.5 ps at 1.6 GHz (the earlier deck) |
| ss_hot | 5 ps | 6 ps | 6.25 ps at 3.2 GHz (the earlier deck), 8 ps (the ring with its loads) |
| ff_cold | 5 ps | 8 ps | none seen at 6.25 and 10 ps |

The duty loop settles with a time constant of about 5 ns: in a 15 ns run of the nominal tt deck
the pad's duty read 49.56% at 4 ns, 49.88% at 10 ns and 50.04% at 15 ns, so 10 ns leaves about
0.16 points of the settling on the nominal run.

The bench with 10 mismatch samples (signoff sim ... --samples 10, schematic, 2026-12-21) gives the
figures below. No run stopped and every operating point was found.

| corner | nominal duty, 3.2 / 1.6 GHz | samples, worse rate | f, GHz (band) | swing, lowest | CPU, nominal and 10 samples |
|---|---|---|---|---|---|
| tt | 49.88%, 49.76% | 49.06 to 50.28% (sigma 0.31) | 3.091 (11), 1.559 (44) | 267.0 mVppd | 7.5 minutes |
| ss_hot | 49.90%, 49.80% | 48.70 to 50.30% (sigma 0.45) | 3.348 (3), 1.624 (34) | 315.3 mVppd | 8.6 minutes |
| ff_cold | 49.95%, 49.81% | 49.34 to 50.31% (sigma 0.25) | 3.115 (17), 1.562 (56) | 246.7 mVppd | 10.9 minutes |

The swing column is the lowest over the samples; the nominal runs read 294.8, 341.7 and
274.4 mVppd. One ff_cold sample swung 246.7 mVppd at 3.2 GHz. CPU is ngspice's own over the eleven
runs, with duty.py's few seconds beside it. The cost is met at tt only: ss_hot runs its 1.6 GHz
rate at 6 ps and ff_cold took about 1.0 CPU-minute a run in place of 0.7, so the three corners
together take 27 CPU-minutes (65 before) against 24. Not tried: ff_cold's 1.6 GHz rate at 10 ps,
where the earlier deck ran every sample, which would save about 8% there.
