# gmprop: the follower loops peaked, replaced by one degenerated pair

## 1. Failure

The first gmprop forced the two ends of an rppd string to SP and SN with two PMOS followers, each
inside an OTA loop. Into the ring's CTRL network at TRIM 7, Gm(f) / Gm(0) read 1.17, 3.45 and 0.96
at 5, 20 and 50 MHz at tt, 1.23, 2.48 and 0.46 at ss_hot, and 1.14, 2.82 and 1.63 at ff_cold (3.65 at
30 MHz). Those are AC runs of the design review (schematic, 2026-12-22). The model bench's step run
showed the same peak as a 2.15 times overshoot near 15 ns and 80 ns to settle
(doc/notes/model-gmprop-step.md). The block was also linear only to +0.44 / -0.22 V at tt
(doc/notes/gmprop-hold-range.md), against the detector's 0.70 V peak at N = 32 and 0.95 V at N = 16.

## 2. Cause

Each OTA's mirror load (w = 5u, l = 4u, m = 2, about 80 um2 of gate at 1 uA) put a pole near 4 MHz
inside a loop whose unity gain was about 60 MHz, so both loops rang. The linear range was set by
headroom, because a PMOS follower on 1.2 V can't pull its string end below its own Vsg, and the
NMOS trim trees stopped conducting above about 0.7 V.

## 3. Fix

gmprop is now one sg13_hv PMOS pair on the 2.5 V rail, with SP and SN on its gates, split 100 uA
tails and an rppd string between its sources (gm R/2 about 10). Each side's drain is split by
width, and the share that goes on is set by TRIM2..0. Side A's share enters the summing node
directly and side B's share leaves it through a 1:1 mirror, so nothing in the block closes a loop.
TRIM3 shorts the middle third of the string with one switch that sits at the pair's common mode.
The block holds 45 MOS devices in place of 97, and the two 30-device trim trees are gone.

The first version of the pair still failed in a scratch testbench of the block alone (schematic,
2026-12-23), in the ways listed below.

| Attempt | Failure | Cause | Change |
|---|---|---|---|
| tails straight onto the sources | Gm(100 MHz) / Gm(0) 1.17 to 1.19 at TRIM 0 and 7 | the tails' drain capacitance bypasses the string above 20 MHz | sg13_hv cascodes between tail and source |
| pair's wells on VDD25 | Gm 25% low, 1.29 at 100 MHz, 30% expansion at 1.4 V | body effect: lower gm, less headroom | wells back on the sources |
| cascoded tails | 1.2 times peak at 300 to 600 MHz and 16% step overshoot at TRIM 0 and 7 | the long string's own capacitance | 15 kohm and 11 fF on each input (pole near 400 MHz) |
| 1 um drain-group switches | 13% compression at -0.75 V at ss_cold | the switch dropped 0.45 V, so the group's drain reached the pair's triode edge | 4 um switches |
| Iq sunk from NX | rest current moved 0.46 uA with TRIM, 40 mV of offset | NX follows DB, so the Iq sink's Vds changed with TRIM | Iq runs down the cascode's level shift into DB and through the mirror |

The detector's leak then went from 74 to 52 kohm, so that the loaded sample node's time constant
(5.4 ns at tt and 7.8 ns at ss_hot with 74 kohm, model bench's fit) falls inside 3 to 5 ns: it
reads 3.83, 4.14 and 3.39 ns at tt, ss_hot and ff_cold with 52 kohm (model bench by hand, schematic,
2026-12-23, before the last output-share change) and 3.80, 4.54 and 3.35 ns in the clean-clone run
of .ci/run of commit f10d398. The
shorter decay lowers the cycle-mean held voltage per radian by about a quarter, so the output share
went up 1.34 times to keep beta, and then 1.4 times more, since the model read bw_min 1.77 MHz and
hold 1.48 MHz at ss_hot (model bench, ss_hot, schematic, 2026-12-23). At the larger share the
detector's peak compressed gmprop's output by up to 6.6% at ss_hot, and the offset read 7.7 mV,
because the mirror diode ran at up to 130 uA. The mirror went to twice its width and the base share
to two fingers, and Iq to about 38 uA, above the largest output swing at TRIM 15.

The figures of the block as it stands are listed below. They come from the gmprop bench
(benches/gmprop/gmprop.sp, schematic, 2026-12-23): TRIM 0, 7 and 15 into the ring's CTRL network,
SP and SN behind 1 kohm with the hold capacitor and the leak, and the large signal with refrx,
pulse, ccspd and cmp running at the S-curve's peak.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Gm at TRIM 7 (uA/V) | 13.50 | 11.93 | 15.20 |
| Gm at TRIM 0 / 15 over TRIM 7 | 0.538 / 2.02 | 0.537 / 2.02 | 0.538 / 2.03 |
| largest Gm(f) / Gm(0) to 100 MHz | 1.000 | 1.012 | 1.000 |
| smallest Gm(f) / Gm(0) to 100 MHz | 0.955 | 0.940 | 0.967 |
| 5% settling after 20 mV (ns) | 1.96 | 2.24 | 1.70 |
| overshoot (%) | 0.41 | 3.15 | 0.38 |
| detector's peak at N = 32 / 16 (V) | 0.66 / 0.93 | 0.52 / 0.76 | 0.71 / 0.96 |
| cycle-mean output against Gm times input, worst (%) | 0.79 | 1.24 | 0.61 |
| offset (mV) | 1.18 | 3.57 | -0.65 |
| rest current Iq (uA) | 38.3 | 42.7 | 38.2 |
| bench CPU (minutes) | 1.75 | 1.83 | 1.97 |

The input loads each sample node with about 14 fF (7 fF more than before), so ccspd's hold
capacitor went from 30 to 23 fF to keep the node.

The same bench at the four corner crossings (benches/blocks/crossings.toml, outside CI, schematic,
2026-12-23) is listed below. The bias currents spread over the crossings, and Iq and the tails with
them, but no row of the bench is missed.

| Figure | slow_cold | fast_hot_low | fast MOS, slow passives | slow MOS, fast passives |
|---|---|---|---|---|
| Gm at TRIM 7 (uA/V) | 12.42 | 14.41 | 12.28 | 15.00 |
| largest / smallest Gm(f) / Gm(0) to 100 MHz | 1.000 / 0.944 | 1.011 / 0.962 | 1.000 / 0.944 | 1.004 / 0.964 |
| 5% settling (ns) / overshoot (%) | 2.22 / 0.38 | 1.77 / 4.01 | 2.19 / 0.05 | 1.76 / 2.06 |
| detector's peak at N = 32 / 16 (V) | 0.44 / 0.74 | 0.47 / 0.70 | 0.64 / 0.91 | 0.58 / 0.86 |
| cycle-mean output against Gm times input, worst (%) | 1.35 | 0.48 | 0.78 | 0.98 |
| offset (mV) | 2.14 | 2.71 | 0.23 | 2.07 |
| rest current Iq (uA) | 24.3 | 59.4 | 35.1 | 42.5 |

The detector's block bench (benches/blocks/det_tb.sp, outside CI, schematic, 2026-12-23) was run
again at every corner with the 52 kohm leak and the 23 fF hold capacitor. Its node carries a
12 fF stand-in for gmprop and the comparator, lighter than the real ones, so its time constant
reads shorter than the loop's (the model bench's fit, with gmprop and cmp on transistors, reads
3.83, 4.14 and 3.39 ns).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kpd, held at the window's end (V/rad) | 0.833 | 0.527 | 0.911 |
| Kpd, cycle mean (V/rad) | 0.214 | 0.158 | 0.201 |
| leak time constant, stand-in loads (ns) | 2.54 | 3.00 | 2.15 |
| node (fF) | 57.1 | 58.7 | 55.8 |
| leak against switch off-current | 19300 | 1320 | 58000 |
| S-curve zero from the window's centre (deg) | -8.10 | -6.36 | -3.54 |
| kick (fC) | 1.67 | 1.60 | 1.40 |
| PDEN-low residual (mV) | 0.015 | 0.136 | 0.002 |
