# ring bench at ss_hot: transients stop in the npn13G2 of the ring and its taps

What failed: at ss_hot (ss, VDD12 1.14 V, VDD25 2.375 V, 125 C, res, cap and hbt wcs) most of the
ring bench's transients stop with "timestep too small" at an npn13G2, between 0.2 and 2 ns (bench
ring, schematic, 2026-12-20). The loop's slice stopped the same way at 1.84 ns.

## Attempts

The attempts and what each showed are listed below, in order. Runs 1 to 3 are single points of the
ring deck outside signoff with the corner's models (band, code and step as given).

| attempt | result |
|---|---|
| earlier: selft=0 on the ring, sparse solver, gear, no kick, selft=1, no dummy gate devices | still stops (doc/notes/ring-bench-timestep.md) |
| 1. drv's four npn13G2 at selft=0 | no NaN in any log; band 0 code 0, band 0 code 63 and band 1 code 0 ran at a 5.8 ps step without nodeset (2.946, 3.232, 2.884 GHz), but band 0 code 0 with the bench's nodeset and 7.35 ps step stopped at 1.97 ns in xring.xqst |
| 2. node voltages up to that stop | NBB, the base of the fixed reference, the steering tail xqst and the replica sink, ripples 107 mV peak to peak at twice the ring frequency (REFS 89 mV, ST 97 mV); xqst's base-collector junction reaches 0.31 V forward at the stop |
| 3. 1 pF cap_cmim on NBB | NBB ripple 5.7 mV, REFS 4.2 mV; the stop leaves xqst but six runs at 5.8 to 8.1 ps on bands 0 and 1, code 0, still stopped four times, now in xring.xs1.xq2, xs1.xq3, xbufd.xq2 and xdv1.xqds1 |
| 4. ring alone (ideal 50 uA on IB, 16 uA from CTRL, 125 C, wcs) | twelve steps from 4.5 to 10 ps: no stop |
| 5. ring with its band banks and level shifters | eight steps from 5.5 to 9 ps: no stop |
| 6. ring, bias, banks, the driver's buffer and drv | eight steps: no stop |
| 7. the same with the divider's buffer and two div2 in place of the driver | no operating point without the bench's nodeset (NaN), so no verdict |
| 8. whole bench (signoff sim signoff/tarcs.toml ring --corner ss_hot) with fix 3 | most anchor points stopped between 0.3 and 1.2 ns; the bench gave no figure |
| 9. node voltages over a run that stops every time (band 1, code 0, 7.07 ps, the bench's nodeset: stop at 0.943 ns in xring.xs1.xq2) | the first div2 swings 1.73 to 2.415 V (0.68 V peak to peak, 40 mV above VDD25); its latch devices reach 0.63 V of forward Vbc with Vce down to -0.03 V (saturated), its tails 0.40 V forward; the divider's buffer and the ring pairs reach 0.44 V with Vce above 0.33 V |
| 10. div2 loads 400 to 300 ohm (scratch copy) | latch Vce stays above 0.11 V, Vbc under 0.52 V; the stop moves to 1.12 ns, xring.xs1.xq1 |
| 11. the same point at 27 C (ss models, 2.375 V) | no stop |
| 12. the same point without the detector tap | stop at 1.23 ns, xring.xs1.xq2 |
| 13. ring loads 300 to 250 ohm (scratch copy) | stop at 0.87 ns, xring.xs2.xq1 |
| 14. xcfp and xcfn 110 to 80 fF, single runs | band 0, code 63 reads 3.7337 GHz at a 4.83 ps step and 3.7345 GHz at 4.23 ps, and stops at 5.74, 6.04 and 6.64 ps; band 0, code 0 reads 3.4290 GHz at 6.14 ps; band 1, code 0 and band 63, code 0 stop at their first step |
| 15. whole bench with fix 14 | 8 points of the first 40 ran; stops at 72 ps (xring.xqdb, and once at a band-bank capacitor's internal node) and between 0.36 and 4.5 ns in the ring pairs and xqst. A session whose last point stopped made ngspice exit with 1 and the batch complaint "incomplete or empty netlist", which the bench took for a failed session and ended on; it now judges those points one by one |
| 16. five points by hand (bands 0, 0, 1, 32, 63 at codes 0, 63, 0, 0, 0), the bench's nodeset and step | all five stopped (1.24, 0.73, 2.00, 1.88 and 4.53 ns), each in a ring pair |
| 17. band 1, code 0 with itl4 = 40, and with bypass = 0 | the same stop at the same time and device (2.00366 ns, xring.xs3.xq4); the last step is delmin / 8 in every stop, so Newton fails at every step from 7 ps down to 7e-23 s and more iterations do not help: it diverges, it is not slow |
| 18. the same with ngspice's debug output (set ngdebug) | no NaN node reported |
| 19. scratch copies of the kit's HBT card, npn13G2 only (diagnosis, never in a block): gamm = 0 (no quasi-saturation), isp = 0 (no parasitic pnp), avc1 = 0 (no avalanche); bands 0, 1, 32 at code 0 | every variant stopped 3 of 3; with gamm = 0 the message names band-bank cap_cmim internal nodes instead of an npn13G2. The instance in the message is the first one that limited in the last iteration, not a cause |
| 20. one npn13G2 at 125 C, wcs, Vbe 0.75 V, Vbc swept -0.25 to 1.0 V | charges, capacitances and currents smooth; the depletion charge is continuous in C and dC/dV at fc pc (0.30 V at 125 C), as in the VBIC source |
| 21. node states at two stops of band 1, code 0 | at 0.215 ns (start-up, clock near balance) the first div2's latch tails sit at 0.65 V of forward Vbc: their collectors are two Vbe below VDD25 less half the clock swing, their bases a Vbe plus 0.27 V above VSS. At 2.0 ns its latch devices reach 0.74 V of internal forward Vbc, the driver's buffer 0.53 V, the ring pairs 0.48 V |
| 22. the npn13G2 of one block at 27 C in the 125 C deck (dtemp = -98), bands 0, 1, 32 at code 0 | div2: 1 of 3 stopped; cmlbuf: 2 of 3; ring: 2 of 3 |
| 23. every 2.5 V sink of bias at 0.8 and at 0.7 of its current (xm5 narrowed), bands 0, 1, 32, 63 at code 0 | 0.8: 3 of 4 stopped (the same with IBRING kept at full current); 0.7: 1 of 4 (band 32 at 0.45 ns, where no junction was beyond 0.47 V forward) |
| 24. ideal 1.05 mA tails in div2, with bias as is and at 0.7 | 3 of 4 stopped; at 0.7, 1 of 4 (band 32 at 2.40 ns) |
| 25. replay of the stop at 0.452 ns: every one of the 86 npn13G2 alone, its terminals driven by the recorded waveforms extended 10 ps past the stop | all ran through: no device fails by itself at the bias where the deck fails, so the divergence is one of the whole circuit's Newton iteration |
| 26. bias with a Vbe / R unit for IBBUFD, IBBUFO, IBDV1, IBDV2 (doc/notes/bias-ptat-2v5.md), the five points of run 16 | 4 of 5 ran at the bench's step: band 0 code 0 3.4363 GHz, band 0 code 63 3.7398 GHz, band 1 code 0 3.3625 GHz, band 63 code 0 0.9658 GHz; band 32 code 0 stopped at 0.362 ns (start-up) |

## Cause

Two causes are found. The first is a circuit fault: the dummy cmlbuf tail (xqdt, 20 units, 1 mA)
hangs off NBB, a 4 kohm node with no decoupling, and its Cbc couples the 2f swing of its emitter
node (0.17 V) onto NBB. That modulated the steering tail and the replica by about 10% each cycle and
drove xqst towards saturation at ss_hot, where its collector already sits only 0.27 V below its base
at code 0. The 1 pF cap on NBB removes it, as the 340 fF cap removed the same ripple in cmlbuf
(doc/notes/cmlbuf-tail-base-ripple.md).

The second is not isolated. The stops that remain move with the step and from device to device
(ring pairs, the divider's buffer, div2), never in the ring alone or with the driver alone, so the
divider branch is the next suspect. The ring pairs' base-collector junctions swing to 0.43 V forward
at ss_hot (0.43 V single-ended swing with no level shift), which at 125 C is past the kit's
temperature-scaled junction potential of about 0.35 V. That may be what makes the Newton iteration
fail there, but it is not shown.

A third finding comes from run 9. The bias block's currents are PTAT, so at 125 C every I R product
in the 2.5 V domain is a third above tt: the degeneration reads 0.394 V against 0.298 V in cmlbuf
and 0.268 V against 0.203 V in div2 (operating points, ss_hot and tt). The CML swings grow with it
(cmlbuf 0.40 to 0.56 V, div2 0.42 to 0.68 V with the overshoot) while Vbe falls, and no stage
shifts its inputs down, so the first divider's latches run saturated at ss_hot. That is a circuit
fault in its own right, but runs 10 to 13 show it is not the one that stops the transient: the stop
needs 125 C and moves but stays with smaller swings in the divider or the ring.

Note that with KLU a .nodeset on a node that a cut deck no longer holds ends the run with "out of
memory", so a cut needs the nodeset filtered (runs 10 to 13 did).

Runs 16 to 26 narrow the second cause. The stop is a divergence of the whole circuit's Newton
iteration, not slow convergence and not one device's model: more iterations, no bypass and the
debug output change nothing (runs 17, 18), no single npn13G2 fails at the recorded bias (run 25),
and the model's charges are smooth there (run 20). Removing the quasi-saturation, parasitic pnp or
avalanche terms of the card does not clear it (run 19); the instance in the message is only the
first that limited in the last iteration, which is why it moves from run to run. What does lower
the rate is less forward bias on the base-collector junctions at 125 C: 0.7 of the 2.5 V currents
cleared 3 of 4 points (run 23), and the Vbe / R unit for the divider chain cleared 4 of 5 (run 26).
Two circuit faults are found on the way. The bias's PTAT current (doc/notes/bias-ptat-2v5.md) is
fixed. The first div2's latch tails saturate whenever the clock sits near balance (start-up),
because a two-level latch with a follower-shifted clock needs about 3 Vbe plus the degeneration
plus half the swing, more than 2.375 V at 125 C; it is open, and ideal tails alone did not clear
the stops (run 24).

## Fix and state

xcbb (1 pF cap_cmim from NBB to VSS) is in blocks/ring.sp. The fixed capacitance on each ring node
is 80 fF (xcfp, xcfn), so band 0 reaches 3.73 GHz at code 63 at ss_hot in single runs (run 14),
above the 3.55 GHz of the range budget. The bench reruns a stopped point at 0.7, 0.5 and 0.35 of its
step; that is a cost, not a fix. bias now feeds IBBUFD, IBBUFO, IBDV1 and IBDV2 from a Vbe / R unit
(run 26). Single points of the ring deck with it (schematic, 2026-12-20) are listed below.

| corner  | point              | before (GHz) | after (GHz) |
|---------|--------------------|-------------:|------------:|
| tt      | band 63, code 0    | 1.11966      | 1.11971     |
| tt      | band 0, code 63    | 4.52657      | 4.52670     |
| ff_cold | band 63, code 0    | 1.33918      | 1.33797     |
| ff_cold | band 0, code 63    | 5.53591      | 5.52663     |
| ss_hot  | band 0, code 0     | stop         | 3.43629     |
| ss_hot  | band 0, code 63    | stop         | 3.73982     |
| ss_hot  | band 1, code 0     | stop         | 3.36245     |
| ss_hot  | band 32, code 0    | stop         | stop        |
| ss_hot  | band 63, code 0    | stop         | 0.96580     |

The whole bench at ss_hot with the fix (signoff sim signoff/tarcs.toml ring --corner ss_hot, three
workers, 2026-12-20) was stopped by hand before its retry rounds ended, so it gave no figure. Of
its first 118 runs, 34 ran and 84 stopped, 41 of the first 58 stops in the first nanosecond. The
stops follow the step more than the band: every run at 9 ps or less ran (bands 0 to 8 at codes 0
and 63, 18 of 18, and five anchor points of bands 21, 42 and 63 on their retry at 0.7 of the
step), bands 9 to 16 (9 to 10 ps) ran 9 of 16, and the points at the bench's 10 ps ceiling (bands
17 and up) nearly all stopped. range_high,
band_overlap and headroom still have no figure at ss_hot. The next steps are a bench ceiling of
7 ps at ss_hot (benches/ring.py, STEP_MAX), the first div2's tail headroom (a tail that works at
0.3 V, or a clock shifted by less than a Vbe) and the ring pairs' 0.43 V of forward Vbc.

## A fixed step in place of reruns

The bench no longer reruns a stopped point. Each corner runs at a maximum step fixed in advance
from stop rates over the bench's points and held-out ones (doc/notes/ring-step-choice.md), and a
stop fails the bench with its band, code, device and time. With the CML blocks of 2026-12-21
(one-level div2 latches, decoupled bias nodes), the whole bench at ss_hot at 6.4 ps ran 151 points
and 16 held-out points without a stop. The cause of the stop edge itself is still open.
