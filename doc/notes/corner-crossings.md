# Corner crossings of the block benches

The three locked corners pair heat with slow devices and cold with fast ones (ss_hot, ff_cold), and
in each the passives and HBTs follow the transistors. Several spreads partly cancel there. The four
crossings below, all inside the specification's ranges, add them instead. Every block bench was run
once at each crossing, with the same decks as at the locked corners.

## 1. Crossings

The crossings are set in benches/blocks/crossings.toml as given below.

| corner | MOS | VDD12 (V) | VDD25 (V) | temp (C) | rppd, cap_cmim | npn13G2 |
|---|---|---:|---:|---:|---|---|
| slow_cold | ss | 1.14 | 2.375 | -40 | wcs | wcs |
| fast_hot_low | ff | 1.14 | 2.375 | 125 | bcs | bcs |
| fast_mos_slow_passives | ff | 1.20 | 2.500 | 27 | wcs | bcs |
| slow_mos_fast_passives | ss | 1.20 | 2.500 | 27 | bcs | wcs |

## 2. Runs

Each figure below comes from one run, `signoff sim benches/blocks/crossings.toml BENCH --corner C`,
on the schematic, 2026-12-20, one ngspice thread. The tt column was run the same day from the same
decks and cells at tt. The benches used are listed below. Apart from bias, idac and ringdrv, the
benches feed their blocks' IB pins from ideal sources, so the bias block's spread (section 3.1)
reaches only those three.

| bench | deck | blocks | wall time a run (s) |
|---|---|---|---:|
| bias | benches/blocks/bias_tb.sp | bias | 4 to 7 |
| drv | benches/blocks/drv_tb.sp | drv | 2 |
| pulse | benches/blocks/pulse_tb.sp | pulse, ccspd as load | 52 to 66 |
| cmp | benches/blocks/cmp_tb.sp | cmp | 18 to 28 |
| det | benches/blocks/det_tb.sp | refrx, pulse, ccspd | 210 to 300 |
| gmprop | benches/blocks/gmprop_tb.sp | gmprop | 16 to 22 |
| idac | benches/blocks/idac_tb.sp | idac, bias | 52 to 82 |
| div | benches/blocks/div_tb.sp | cmlbuf, div2, cml2cmos, div48 | 500 to 800 |
| ringdrv | benches/ringdrv/ringdrv.sp | bias, gmprop, idac, ring, bandcap, lshv, cmlbuf, div2, drv, dcc | 90 to 215 |
| ring | benches/ring.py (signoff) | ring, bandcap, lshv, idac, gmprop, bias, taps | not run at the crossings |

The ring's bench is the signoff ring bench, which sweeps all 64 bands at 30 to 60 CPU-minutes a
corner, and dcc has none in benches/blocks. Both are covered by ringdrv, the shortest deck that
holds them, which is listed in crossings.toml for that reason. The idac's dither bench was not run, because idac_tb is the shorter of its two benches.

## 3. Results by block

### 3.1 bias

The bias currents are those of a constant-gm core on rppd, which go as 1 / (mu R^2). Cold raises
mobility and the rppd's resistance, and wcs raises the resistance again, so slow_cold gives the
lowest currents, and fast_hot_low the highest. The outputs on the Vbe / R unit (IBBUFD, IBBUFO,
IBDV1, IBDV2) move far less. The results are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| IBGM (uA) | 9.94 | 6.18 | 17.19 | 8.65 | 11.66 | 10 |
| IBDAC (uA) | 19.89 | 12.37 | 34.39 | 17.31 | 23.32 | 20 |
| IBRING (uA) | 50.6 | 29.7 | 87.2 | 45.8 | 57.1 | 50 |
| IBDRV, IBC2C (uA) | 50.6 | 29.7 | 87.2 | 45.8 | 57.1 | 50 |
| IBDV1, IBBUFD, IBBUFO (uA) | 50.1 | 43.2 | 55.6 | 47.5 | 53.7 | 50 |
| IBDV2 (uA) | 30.1 | 26.0 | 33.4 | 28.5 | 32.3 | 30 |
| VCM (V) | 0.600 | 0.569 | 0.570 | 0.604 | 0.596 | 0.6 |
| VDD12 current, own (uA) | 79.8 | 62.1 | 103.1 | 71.8 | 90.0 | at most 200 |
| start-up, 90 % (us) | 0.879 | 0.908 | 0.933 | 0.861 | 0.899 |  |
| EN to 90 % (us) | 0.080 | 0.054 | 0.154 | 0.074 | 0.095 |  |

IBGM spans 6.18 to 17.19 uA across the crossings, against 9.94 uA at tt. The core stays correct
(start-up, EN and VCM all work), but every block fed from NB carries the factor. The loss at
slow_cold reaches the pads through IBDRV (section 3.9) and the DAC through IBDAC (section 3.7).

### 3.2 drv

The drv bench feeds the driver an ideal 50 uA on IB. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| swing, 3.2 GHz (mVppd) | 297.7 | 305.9 | 288.1 | 313.5 | 279.5 | 300, at least 250 |
| swing, 1.6 GHz (mVppd) | 301.2 | 310.5 | 290.7 | 318.2 | 281.9 | 300, at least 250 |
| duty, 3.2 GHz (%) | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 50 |
| rise, 20 to 80 % (ps) | 35.1 | 36.1 | 34.1 | 36.4 | 33.7 |  |
| VDD25 current (mA) | 6.56 | 6.49 | 6.61 | 6.63 | 6.46 | 6 |

With its nominal IB the driver meets its swing at every crossing.

### 3.3 pulse

The window is set by inverter delays, so it follows the MOS corner. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| window, SEL 4 (ps) | 142.7 | 191.1 | 123.2 | 111.8 | 175.4 | 140 |
| window, SEL 3 (ps) | 161.8 | 218.4 | 141.0 | 127.4 | 199.0 | 160 |
| window, SEL 2 (ps) | 191.5 | 246.7 | 175.8 | 155.9 | 229.3 | 190 |
| window, SEL 1 (ps) | 226.9 | 282.0 | 216.6 | 188.8 | 266.9 | 225 |
| window, SEL 0 (ps) | 282.0 | 338.5 | 278.9 | 239.3 | 326.8 | 280 |
| SMP/SMPB skew (ps) | 9.07 | 15.97 | 5.85 | 5.86 | 12.62 | < 10 |
| STB after window, least (ns) | 0.300 | 0.299 | 0.363 | 0.276 | 0.328 | 0.3 |
| MID after REF (ns) | 1.222 | 1.715 | 1.029 | 1.223 | 1.253 | >= 0.7 |
| LATE after MID (ns) | 1.116 | 1.559 | 0.917 | 1.212 | 1.050 | >= 0.7 |

The window and the skew follow the MOS corner, and the two slow crossings miss. At slow_cold the SEL
4 window is 191 ps against 140 ps and the skew 16.0 ps against 10 ps. At slow_mos_fast_passives they
are 175 ps and 12.6 ps. The locked ss_hot corner already reads 196 ps and 11.8 ps (pulse bench,
ss_hot, the same day), so the skew miss is not new at the crossings, but slow_cold is its worst
case. The fast crossings give windows 12 to 20 % short (SEL 4 112 ps at fast_mos_slow_passives,
against 100 ps at ff_cold). The window's spread reaches the loop as the held slope, which the trim
takes up (section 3.5).

### 3.4 cmp

The comparator's figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| decision delay, 1 mV (ps) | 435.5 | 648.6 | 422.0 | 369.7 | 531.1 |  |
| kickback on SP/SN (mV) | 0.197 | 0.167 | 0.213 | 0.198 | 0.193 | < 0.5 |
| smallest input decided (mV) | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |  |
| wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| supply current (uA) | 39.9 | 31.7 | 43.8 | 42.4 | 37.0 |  |

The comparator holds every figure at every crossing.

### 3.5 Detector (refrx, pulse, ccspd)

The det bench runs refrx, pulse and ccspd at SEL 4 with 3.2 GHz taps. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| held slope (V/rad) | 0.783 | 0.525 | 0.591 | 0.859 | 0.721 |  |
| held slope, average (V/rad) | 0.284 | 0.213 | 0.190 | 0.348 | 0.230 |  |
| phase offset (deg) | -4.54 | -22.34 | -2.34 | -7.69 | -8.12 |  |
| leak time constant (ns) | 3.84 | 4.44 | 3.31 | 4.46 | 3.26 | 3 to 5 |
| sample node (fF) | 57.2 | 59.8 | 54.7 | 59.5 | 55.0 | <= 90 |
| kick into the ring (fC) | 1.95 | 2.22 | 1.09 | 1.65 | 2.11 | < 0.5 |
| PDEN-low residual (mV) | 0.008 | 0.001 | 0.100 | 0.031 | 0.002 | < 5 |
| leak / switch off-current | 13581 | 1823600 | 38 | 1213 | 201073 | >= 20 |
| window, SEL 4 (ps) | 141.6 | 188.2 | 123.3 | 111.3 | 173.3 | 140 |
| SMP/SMPB skew (ps) | 8.23 | 15.17 | 5.28 | 4.80 | 11.87 | < 10 |
| refrx delay (ps) | 191.1 | 249.9 | 169.4 | 159.5 | 228.0 |  |

The detector works at every crossing with the sign right. The held slope spans 0.53 to 0.86 V/rad
against 0.78 V/rad at tt, inside the spread of the locked corners (0.55 at ss_hot, 0.98 at ff_cold
in the ccspd notes), so the trim's 0.5 to 2.1 range covers it. The phase offset reaches -22.3
degrees at slow_cold (-13.7 at ss_hot), where the window is longest and the skew largest. The kick
into the ring misses 0.5 fC at every corner, tt included, as already recorded for ccspd. The ratio
of leak to switch off-current falls to 38 at fast_hot_low, still above 20 but the smallest margin in
this bench (928 at ss_hot).

### 3.6 gmprop

The gmprop bench feeds an ideal 10 uA on IB. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| Gm, TRIM 7 (uA/V) | 7.350 | 6.497 | 7.907 | 6.729 | 8.074 | about 7.3 |
| Gm ratio, TRIM 0 | 0.515 | 0.521 | 0.515 | 0.515 | 0.516 | 0.5 |
| Gm ratio, TRIM 15 | 2.132 | 2.069 | 2.130 | 2.131 | 2.129 | 2.1 |
| worst step error from 1.1 (%) | 0.09 | 0.67 | 0.10 | 0.10 | 0.09 |  |
| Iq (uA) | 15.79 | 14.29 | 16.52 | 16.24 | 15.27 | about 16 |
| offset, no mismatch (mV) | -0.0007 | -0.0003 | 0.0031 | -0.0042 | -0.0001 | < 5 |
| small-signal linear range, TRIM 7 (mV) | 192.5 | 22.5 | 300.0 | 300.0 | 112.5 |  |
| linear range, vdiff > 0 (mV) | 440 | 270 | 630 | 560 | 320 | 800 |
| linear range, vdiff < 0 (mV) | 220 | 40 | 300 | 300 | 140 | 800 |
| current at +0.8 V (uA) | 4.26 | 3.15 | 5.06 | 4.22 | 4.27 | at least 6 |
| current at -0.8 V (uA) | -9.55 | -8.33 | -9.85 | -9.96 | -9.10 | at least 6 in size |
| Gm bandwidth (MHz) | 61.0 | 20.8 | 46.0 | 72.8 | 47.9 |  |
| VDD12 current (uA) | 52.9 | 46.4 | 56.0 | 55.2 | 50.5 |  |

Gm and its trim steps hold at every crossing. The linear range misses 800 mV everywhere, tt
included, as recorded for gmprop, but slow_cold is far worse than any locked corner: +270 / -40 mV
against +440 / -220 mV at tt and +460 / -160 mV at ss_hot, and the small-signal range is 22.5 mV.
Side B's force and sense trees are NMOS with their gates at VDD12. At ss, 1.14 V and -40 C the NMOS
threshold is at its highest, so the trees stop conducting at a lower tap voltage than at ss_hot, and
the negative side leaves its slope almost at once. The hold range at slow_cold is therefore shorter
than the model's tt curve assumes.

### 3.7 idac

The idac bench takes IB from the bias block, so the cell follows IBDAC. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| full scale (uA) | 267.2 | 155.9 | 372.5 | 253.0 | 283.7 | 252 |
| cell step at code 29 (uA) | 4.164 | 2.441 | 6.425 | 3.926 | 4.467 | 4 |
| current at code 0 (uA) | 0.016 | 0.000 | 1.689 | 0.060 | 0.003 |  |
| INL, worst (LSB) | 1.55 | 1.00 | 6.64 | 1.72 | 1.44 |  |
| DNL, worst (LSB) | 0.40 | 0.26 | 0.56 | 0.42 | 0.36 |  |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| step error, worst of four (cells) | -0.0010 | 0.0010 | -0.0064 | -0.0027 | 0.0010 | +/-0.1 |
| settling, RC bypassed (ns) | 10.24 | 14.67 | 10.30 | 10.26 | 11.06 | 20 |
| RC pole (MHz) | 0.722 | 0.615 | 0.859 | 0.605 | 0.876 | 0.5 to 1 |

The cell current is IBDAC / 5 at every crossing, so the full scale moves with the bias core: 156 uA
at slow_cold and 373 uA at fast_hot_low, against 252 uA (259 and 272 uA at ss_hot and ff_cold).
Steps, settling, the RC pole and monotonicity hold. At fast_hot_low the DAC leaks 1.69 uA at code 0
and its INL reaches 6.6 LSB (5.7 LSB at ss_hot). The ring's steering follows IBRING from the same
core, which is the tracking that the design relies on. Whether the DAC's span in frequency still
covers a band step with 10 % overlap at slow_cold and fast_hot_low is a question for the ring row
bench at those corners, which was not run.

### 3.8 Divider chain (cmlbuf, div2, cml2cmos, div48)

The div bench feeds each IB from an ideal sink and the chain from a 3.2 GHz sine behind 200 ohm. Its
figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| DIV at 3.2 GHz in, SEL 4 (MHz) | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100 |
| first div2, highest input divided (GHz) | 8.0 | 8.0 | 8.0 | 8.0 | 8.0 | 1.2 x fastest band |
| div48 ratio, SEL 0 | 4 | 4 | 4 | 4 | 4 | 4 |
| div48 ratio, SEL 4 | 8 | 8 | 8 | 8 | 8 | 8 |
| div48 ratio, SEL 7 | 8 | 8 | 8 | 8 | 8 | 8 |
| cmlbuf swing (mV) | 436.2 | 475.1 | 394.7 | 476.5 | 394.7 |  |
| first div2 swing (mV) | 510.0 | 566.4 | 451.4 | 574.2 | 447.4 |  |
| second div2 swing (mV) | 310.0 | 342.3 | 274.1 | 343.3 | 275.3 |  |
| D4 duty (%) | 53.40 | 57.49 | 51.63 | 52.04 | 55.37 |  |
| VDD25 current (mA) | 5.98 | 5.92 | 6.00 | 6.02 | 5.94 |  |

The chain divides correctly at every crossing, every div48 code included, and the first div2 still
divides 8 GHz. With ideal 50 uA sinks the CML swings rise by 11 to 13 % where the rppd loads are wcs
(first div2 566 mV at slow_cold, 510 mV at tt), which the Vbe / R unit in bias offsets in the loop.

### 3.9 Ring, drv and dcc together (ringdrv)

The ringdrv bench runs the ring at code 32 in a band guessed from the 2.5 V rail (and corrected once
when more than 8 % off), with the real bias, idac, gmprop, the driver's buffer, drv, dcc, the
bondpads and 100 ohm. Its figures are given below.

| figure | tt | slow_cold | fast_hot_low | fast_mos_slow_passives | slow_mos_fast_passives | target |
|---|---:|---:|---:|---:|---:|---|
| band, 3.2 GHz rate | 11 | 3 | stopped | 6 | 16 |  |
| f at code 32 (GHz) | 3.169 | 3.344 | stopped | 3.197 | 3.233 | 3.2 |
| pad swing, 3.2 GHz (mVppd) | 294.6 | 178.5 | stopped | 281.6 | 310.2 | 300, at least 250 |
| band, 1.6 GHz rate | 44 | 34 | stopped | 33 | 57 |  |
| f at code 32 (GHz) | 1.591 | 1.549 | stopped | 1.624 | 1.597 | 1.6 |
| pad swing, 1.6 GHz (mVppd) | 300.4 | 184.8 | stopped | 288.1 | 316.1 | 300, at least 250 |
| pad duty, worst (%) | 50.04 | 49.88 | stopped | 49.93 | 49.96 | 48 to 52 |

At slow_cold the pads swing 178.5 mVppd at 3.2 GHz and 184.8 mVppd at 1.6 GHz, against at least 250
mVppd. The driver alone swings 306 mVppd there with 50 uA on IB, so the loss is IBDRV's 29.75 uA
from the bias core (section 3.1). The duty holds at 49.9 to 50.0 % at every crossing that ran. At
fast_hot_low the deck stopped at 2.853 ns of the first transient (band 3, code 32) with 'timestep
too small' in xring.xqst, the ring's steering tail, so it gave no figure.

## 4. Misses

The block targets missed at a crossing are listed below. Misses that stand at tt as well (the
detector's kick, gmprop's linear range at tt) are listed only where a crossing makes them worse.

| block | crossing | figure | value | target |
|---|---|---|---:|---|
| bias to drv (ringdrv) | slow_cold | pad swing, 3.2 GHz | 178.5 mVppd | at least 250 mVppd |
| bias to drv (ringdrv) | slow_cold | pad swing, 1.6 GHz | 184.8 mVppd | at least 250 mVppd |
| bias | slow_cold | IBGM (IBDAC, IBRING, IBDRV alike) | 6.18 uA | 10 uA (ss_hot 12.25, ff_cold 9.05) |
| bias | fast_hot_low | IBGM (IBDAC, IBRING, IBDRV alike) | 17.19 uA | 10 uA |
| idac | slow_cold | full scale | 155.9 uA | 252 uA |
| idac | fast_hot_low | full scale | 372.5 uA | 252 uA |
| gmprop | slow_cold | linear range, vdiff < 0 / > 0 | 40 / 270 mV | 800 mV (tt 220 / 440) |
| gmprop | slow_cold | current at +0.8 V | 3.15 uA | at least 6 uA (tt 4.26) |
| pulse | slow_cold | SMP/SMPB skew | 15.97 ps | < 10 ps (ss_hot 11.83) |
| pulse | slow_mos_fast_passives | SMP/SMPB skew | 12.62 ps | < 10 ps |
| pulse | slow_cold | window, SEL 4 | 191.1 ps | 140 ps (ss_hot 196.4) |
| pulse | fast_mos_slow_passives | window, SEL 4 | 111.8 ps | 140 ps (ff_cold 100.3) |

## 5. Not run

The runs that gave no figure are listed below.

| bench | crossing | error |
|---|---|---|
| ring | all four | ngspice: 'Too few parameters for subcircuit type "bandcap"' (instances xbc1 to xbc3, and lshv). The deck still drives a 5-bit band bus, while bandcap and lshv now take 6 bits (64 bands). |
| ringdrv | fast_hot_low | 'Timestep too small' at 2.853 ns in xring.xqst (npn13G2), band 3, code 32, 3.2 GHz rate: the ring's 125 C stop recorded for ss_hot |

The ring row bench of signoff/tarcs.toml (benches/ring.py) was not run at the crossings, for its
cost of about an hour a corner, so the range and band overlap rows are not judged here. The idac
dither bench was not run.

## 6. Open items

1. **Pad swing at slow_cold (bias, drv).** IBDRV mirrors the constant-gm core (NB), which falls to
   29.75 uA at slow_cold, and the driver's swing follows it into the fixed 100 ohm. A scratch copy
   of bias (not committed) with the drv mirror (xmndrv) on the Vbe / R unit (NBV) in place of NB
   gives 256.8 mVppd at slow_cold but 236.1 mVppd at ss_hot (ringdrv, schematic, 2026-12-20),
   because the Vbe / R current falls at 125 C where the core's rises. The swing is 5.8 to 6.0 mVppd
   for each uA of IBDRV in every run, and at a 50 uA nominal no mix of the two references reaches 42
   uA at slow_cold and 43 uA at ss_hot together. The driver needs a flatter reference or more
   nominal current (with its power), which is a change to the bias plan rather than a local fix.
2. **ring_tb.sp did not run.** The dev deck predated the 64-band bank and the detector's gate load
   on the taps, so it was removed. The ring bench (benches/ring.py) is the ring's block bench; at
   the crossings ringdrv stands in, and range, overlap and headroom there are not run.
3. **ringdrv stops at fast_hot_low.** The same numerical stop in xring.xqst as at ss_hot
   (doc/notes/ring-ss-hot-stop.md), now with ff devices and IBRING at 87 uA. The cause is not
   isolated, and no fix is proposed here.
4. **gmprop's negative side at slow_cold.** The linear range falls to -40 mV because side B's NMOS
   trees stop conducting at -40 C and 1.14 V. The fix is one of the attempts already listed for
   gmprop's hold range (CMOS switches in both trees, or force devices that reach close to VSS). It
   is not small, and the hold range at slow_cold should be judged with this curve.
5. **pulse skew at the slow MOS corners.** SMP and SMPB part by up to 16 ps at slow_cold. The SMPB
   side's transmission gate and xsd were balanced at tt, and at ss the two paths slow unequally. The
   cause of the imbalance is not isolated. The detector's phase offset at that corner (-22 degrees)
   is static.
6. **Bias spread at the crossings.** IBGM runs from 0.62 to 1.73 times its tt value across the
   crossings, against 0.91 to 1.23 at the locked corners. Every block on NB (gmprop, the DAC cell,
   the comparator, the ring's replica, cml2cmos and drv) carries that factor. The loop rows at
   slow_cold and fast_hot_low (range, band overlap, bandwidth after trim) should be checked with the
   ring and model benches at those corners before the corners are closed.
