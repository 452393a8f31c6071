# Model on the fitted parameters: the detector's kick and the hold check

## 1. Failure

On the model bench's fitted tt parameters (model bench, tt, schematic, 2026-12-20) the model read
a hold range of 0 MHz, a handover error of 1.19 MHz, a PDEN step of 1.36 MHz and 8.99 ps of ring
jitter, where the typical hand-written parameters give 2.07, 0.13, 0.155 MHz and under 1.2 ps in all.
On the fitted ss_hot parameters 71 of 100 cold starts never locked.

## 2. Cause

Fields were swapped one group at a time between the typical and the fitted files. The detector's
kick (kick_c with kick_rad_per_c) alone moves the PDEN step from 0.155 to 1.34 MHz, the hold range
from 2.9 to 0 MHz and the handover error of ten cold starts from 0.14 to 1.13 MHz. With the typical
kick in the ss_hot file, none of 15 sampled cold starts stays unlocked. In those that failed, the
sequencer went round FLL, PLL, HANDOVER (or lock gear and WATCH) and lost lock again each time.

1. The front deck (benches/model/front.sp) reads the kick as the tap charge over the window less
   the charge over the same interval two ring periods later. Every run but the first stopped at
   2.9 ns, and that second interval ends at about 2.99 ns at tt. ngspice's `integ` stops at the
   end of the run without an error, so the reference missed part of a period of the coupling
   capacitors' current, and the kick read up to 10 fC, varying with the source phase like the sine
   itself. Only the first run, which is 5.5 ns long, read the kick correctly. At the S-curve's zero
   the fitted files held -4.92 fC (tt) and -9.60 fC (ss_hot).
2. The hold check judges slips by the ring's mean frequency over each cycle, and the plant left
   the kick's phase step out of that mean. A locked loop whose accumulator cancels a kick of
   84 mrad a window then reads 1.34 MHz off its target, 4 cycles gained in 300, so every offset
   failed.
3. The ring jitter follows from L(1 MHz) = -76.1 dBc/Hz. That figure is read as the model means
   it: phase per differential charge (rms 23.6 mrad/fC over the cycle) against each stage's
   differential noise current (0.5 of the difference of its output currents) over three stages.
   The mean of the balanced stage (3.3e-22 A^2/Hz) and the switched stage (1.9e-21 A^2/Hz at
   100 MHz) is taken, and the result scales with the ring's frequency. It is the design's figure.
   The switched stage's spectrum still falls above 100 MHz (1.1e-21 A^2/Hz at 1 GHz), so reading
   it at 1 GHz would lower L by about 2 dB. After the kick's fix, the handover error is set by this
   noise: with the typical ring noise the error of ten cold starts falls from 0.96 to 0.23 MHz.

The PDEN-low residual (-2.1 mV against 0.008 mV on the detector's block bench) adds 0.02 MHz to the
PDEN step and was not changed.

## 3. Fix

1. The short front runs last 3.4 ns, which holds the reference interval at every corner, and the
   deck prints an error when that interval ends after the run. Run again on the saved operating
   points (front deck alone, schematic, 2026-12-20), the kick at the S-curve's zero is -0.90 fC at tt
   and -1.10 fC at ss_hot. The first run's value is unchanged (0.93 and 0.88 fC on the two taps at
   -128 degrees), and the S-curve and leak agree with the fitted files within 0.5%.
2. A cycle's mean frequency now includes the kick's phase step, and the ring's own rate between
   windows is kept apart for the next window's timing and the noise carrier.

The model's rows at tt, before and after, are listed below. "Kick re-read" is the saved file with
only kick_c replaced by the front deck's new reading.

| Row                  | Saved file, before | Saved file, after | Kick re-read, after |
|----------------------|-------------------:|------------------:|--------------------:|
| lock_us              |              17.85 |             17.85 |               17.86 |
| bw_min_mhz           |               2.14 |              2.14 |                2.14 |
| bw_max_mhz           |               2.90 |              2.90 |                2.92 |
| peaking_db           |               1.38 |              1.37 |                1.00 |
| hold_mhz             |               0    |              1.15 |                1.84 |
| handover_err_mhz     |               1.19 |              1.19 |                1.14 |
| pden_step_mhz        |               1.36 |              1.36 |                0.265 |
| jitter_ps            |               9.18 |              9.18 |                9.19 |
| jitter_ring_ps       |               8.99 |              8.99 |                8.99 |

The model's rows at ss_hot follow in the same form. On the saved file the unlocked starts leave
five rows unmeasurable, and the model fix alone does not change that.

| Row                  | Saved file, before | Saved file, after | Kick re-read, after |
|----------------------|-------------------:|------------------:|--------------------:|
| unlocked             |                 71 |                71 |                   0 |
| lock_us              |    30 (the bound)  |    30 (the bound) |               18.44 |
| bw_min_mhz           |        not measured|       not measured|                1.05 |
| bw_max_mhz           |        not measured|       not measured|                2.06 |
| peaking_db           |        not measured|       not measured|                2.68 |
| hold_mhz             |        not measured|       not measured|                0.84 |
| handover_err_mhz     |        not measured|       not measured|                1.63 |
| pden_step_mhz        |        not measured|       not measured|                0.277 |
| jitter_ps            |              30.0  |              30.0 |               12.27 |
| jitter_ring_ps       |              83.2  |              83.2 |               11.97 |
