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

## Fix and state

xcbb (1 pF cap_cmim from NBB to VSS) is in blocks/ring.sp. The fixed capacitance on each ring node
is 80 fF (xcfp, xcfn), so band 0 reaches 3.73 GHz at code 63 at ss_hot in single runs (run 14),
above the 3.55 GHz of the range budget. range_high, band_overlap and headroom still have no figure
at ss_hot. The stops come only at 125 C, move with the step and pass on a finer one (run 14), so
the bench now reruns a stopped point at 0.7, 0.5 and 0.35 of its step in place of 0.9 to 1.1.
That is a cost, not a fix. The cause is still open. The next steps are to give div2 a swing that
stays below about 0.45 V at ss_hot (its loads, or a less PTAT tail for the 2.5 V domain from the
bias block), and to find the bias at which xqdb and the ring pairs fail at a zero step.
