# ring: forward Vbc of the cross-coupled pairs at ss_hot, and the references' helper loops

## Forward Vbc

What failed: each stage's cross-coupled (delayed) pair sees the stage's differential output as its
Vbc. In the ring-and-driver deck (benches/ringdrv/ringdrv.sp's circuit, code 32, 5 ns from the
operating point, schematic, 2026-12-21) it read as below, worst of the three stages.

| corner, band | forward Vbc, start-up | after 3 ns | f at code 32 |
|---|---|---|---|
| ss_hot, band 0 (6 ps) | 0.425 V | 0.418 V | 3.610 GHz |
| ss_hot, band 63 (8 ps) | 0.407 V | 0.407 V | 1.046 GHz |
| slow_cold, band 63 (8 ps) | 0.206 V | 0.205 V | 1.004 GHz |

Cause: IBRING follows the bias core, whose current rises at 125 C, and the 300 ohm loads rise with
it, so the swing is largest at ss_hot.

Fix: the IB diode xmp0 and the fixed reference's copy xmp1 were widened from 10 to 11.5 um. The
fast and delayed floors (xmpf0, xmpl0) then copy 0.87 of their former currents, and every tail
with them (1.41 mA a stage in place of 1.6 mA). NBB keeps its 50 uA, so REFS, the 40 uA steering
tail and the dummy cmlbuf tail are where they were, and the delayed share moves by under 0.01.
Widening xmp0 alone (NBB cut as well) gave 0.370 V and moved f at code 32 by -1.1% (band 0) and
-0.4% (band 63) at ss_hot, but it moves REFS by 39 mV, about 8% of the DAC's span, and with it
every lock code. The figures with the fix (same deck, with the decoupling below) are given below.

| corner, band | forward Vbc, start-up | after 3 ns | f at code 32 | change |
|---|---|---|---|---|
| ss_hot, band 0 (6 ps) | 0.380 V | 0.369 V | 3.521 GHz | -2.5% |
| ss_hot, band 63 (6 ps, before the decoupling) | 0.360 V | 0.360 V | 1.022 GHz | -2.3% |
| tt, band 0 (6 ps, before the decoupling) | 0.286 V | 0.283 V | 4.211 GHz | -2.5% (4.320) |
| tt, band 63 (6 ps, before the decoupling) | 0.286 V | 0.284 V | 1.196 GHz | -2.0% (1.220) |

The ring bench was not run again, so its range, overlap and headroom rows stand at the figures of
2026-12-20. The shift is nearly the same share at both ends of the range, so overlap and headroom,
which are shares of f, should move little; f_high at ss_hot was 3.739 GHz and should now sit near
3.65 GHz.

## The references' helper loops

Each tail reference (xqdf, xqdl) is an npn diode whose collector node (NVF, NVL) is fed by hv PMOS
mirrors and drives a beta helper onto VBF, VBL, which carry 1 pF. With only the devices' own
capacitance on NVF and NVL, that loop was close to oscillation: an AC current into NVL peaked
17.6 dB on VBL at 0.6 GHz, and into NVF 9.9 dB on VBF, at ss_hot (ring alone, IB 50 uA ideal, 142 uA
sunk from CTRL, schematic, 2026-12-21). With 0.5 pF cap_cmim on each node the peaking is 0.8 and
0.5 dB, and the loop's bandwidth 66 and 118 MHz. 1 pF flattens it completely but puts a 36 MHz pole
into the tuning path (CTRL to the delayed tails), so 0.5 pF was kept. The ring block has 75 devices in place of
73 (ring_stage counted once), with the same PSP and npn counts.
