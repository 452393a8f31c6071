# bias: the 2.5 V divider chain's CML swing rose a third at ss_hot

What failed: every current that bias sinks from the 2.5 V blocks came from the constant-gm core
(NB). At ss_hot the first div2 swung 0.68 V peak to peak, its latch devices reached 0.63 V of
forward Vbc with Vce down to -0.03 V, and cmlbuf swung 0.56 V against 0.40 V at tt (bench ring,
ss_hot, schematic, 2026-12-20; doc/notes/ring-ss-hot-stop.md, run 9).

Cause: the core's current goes as 1 / (mu R^2), so it rises with temperature, and the swing of a
CML stage is that current times an rppd load whose resistance rises too. Operating points of bias
alone (IBDV1 into 1.3 V, the same rppd as div2's load, 2026-12-20) give the figures below.

| corner  | IBDV1 (uA) | load (ohm) | I R (mV) | I R / tt |
|---------|-----------:|-----------:|---------:|---------:|
| tt      | 50.5       | 399        | 20.2     | 1.00     |
| ss_hot  | 60.2       | 443        | 26.7     | 1.32     |
| ff_cold | 48.1       | 360        | 17.3     | 0.86     |

The forward Vbc that a non-level-shifted CML stage can take falls with temperature (Vbe falls
about 1.7 mV/K), so the swing must not rise at 125 C. It rose a third.

Fix: a Vbe / R unit at 2.5 V (xqv, npn13G2 at 10 uA, across a 94 kohm rppd, held by an sg13_hv
follower and a 1:1 hv PMOS mirror into its collector, 0.5 pF on the collector node) feeds a second
NMOS unit NBV, and IBBUFD, IBBUFO, IBDV1 and IBDV2 mirror NBV in place of NB. Their I R product then
follows Vbe: R cancels between the reference and the loads. A fixed 2 uA from the core is sunk from
the unit's PMOS diode; it starts the loop and sets the blend. A kick device (xmvk, released when
the reference node passes about 0.4 V) brings it up in 65 ns at ss_hot and 20 ns at ff_cold after
EN rises; EN low clamps the collector node and NBV, leaving 40 nA from VDD25 at ss_hot. IBRING
stays on NB so that the ring's replica tracks the DAC cells (D5), and IBC2C and IBDRV stay on NB
(the driver's swing is into a fixed 100 ohm).

The same operating points with the fix are given below.

| corner  | IBDV1 (uA) | I R (mV) | I R / tt |
|---------|-----------:|---------:|---------:|
| tt      | 50.0       | 20.0     | 1.00     |
| ss_hot  | 40.7       | 18.1     | 0.90     |
| ff_cold | 61.7       | 22.2     | 1.11     |

The four blocks draw 27% more at ff_cold (about 1.6 mA of their 6 mA) and 19% less at ss_hot.
