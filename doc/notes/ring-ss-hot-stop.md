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

## Fix and state

xcbb (1 pF cap_cmim from NBB to VSS) is in blocks/ring.sp. range_high, band_overlap and headroom
have no figure at ss_hot. Band 0 reaches 3.232 GHz at code 63 in single runs at ss_hot. That is
1.0% above 3.2 GHz, so a 3.2 GHz lock code would sit about 1% of f from the DAC rail, short of
the 4% of the headroom row.
The next steps are to bisect the divider branch with the bench's nodeset, and to cut the ring's
single-ended swing or raise the speed of its fast bands at ss_hot (the fixed capacitance xcfp).
