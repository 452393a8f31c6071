# ringdrv: duty over mismatch misses 48 to 52%

What failed: the untrimmed duty at the pad holds 50% at every corner without mismatch, but over
the ten fixed-seed mismatch samples it leaves 48 to 52% at tt (3 of 10), ff_cold (2 of 10) and
ss_hot (1 of the 9 that ran) (bench ringdrv, schematic, signoff sim ... --samples 10, 2026-12-20).
The tt and ff_cold samples ran with the bias block before its Vbe / R unit for the 2.5 V CML
blocks, ss_hot after it; the nominal tt run reads the same with both. Run again after it, ff_cold
held every sample (48.56 to 51.99%, sigma 0.99 points at 3.2 GHz, nominal 50.05%), the highest
0.01 points inside the limit; the bias block's new devices change the draws, so these are other
samples. The nominal runs are given below.

| corner | duty 3.2 GHz | duty 1.6 GHz | f, GHz (band, code 32) | swing, mVppd |
|---|---|---|---|---|
| tt | 49.98% | 49.94% | 3.152 (11), 1.591 (44) | 300.6, 305.2 |
| ff_cold | 50.02% | 50.04% | 3.212 (17), 1.588 (57) | 279.2, 282.4 |
| ss_hot | 49.93% | 50.02% | 3.416 (3), 1.636 (34) | 353.2, 363.9 |

The bench prints the duty of P3 - N3 (the ring), of BOP - BON (the driver's buffer) and of
PADP - PADN (the pads) from the same cycles, so each sample's error splits into the ring's own,
the part that cmlbuf adds and the part that drv adds. Their spread over the ten samples is given
below in points of duty (standard deviation).

| corner, rate | ring | cmlbuf adds | drv adds | pad | pad, lowest and highest |
|---|---|---|---|---|---|
| tt, 3.2 GHz | 0.56 | 0.97 | 0.49 | 1.54 | 47.94, 52.70 |
| tt, 1.6 GHz | 0.52 | 0.92 | 0.34 | 1.42 | 48.16, 52.44 |
| ff_cold, 3.2 GHz | 0.49 | 0.84 | 0.38 | 1.33 | 48.28, 52.34 |
| ff_cold, 1.6 GHz | 0.47 | 0.80 | 0.27 | 1.25 | 48.44, 52.18 |
| ss_hot, 3.2 GHz (9 samples) | 0.76 | 0.91 | 0.72 | 1.33 | 48.60, 53.08 |
| ss_hot, 1.6 GHz (9 samples) | 0.79 | 0.93 | 0.46 | 1.21 | 48.70, 52.71 |

Cause: device mismatch in the three stages, cmlbuf's most. The errors are the same at 1.6 and
3.2 GHz, so they are offsets against a near-sine waveform, not delay differences: an offset Vos on
a sine of amplitude A moves the duty by asin(Vos / A) / pi, and one point of duty on the ring's
0.3 V amplitude is about 9 mV. The kit draws npn13G2 mismatch as a 10% (one sigma) area factor an
instance, whatever its Nx, and rppd mismatch as 1.5% of sheet resistance an instance, whatever
its size. A single 10% area step on cmlbuf's xq1 alone (nominal tt otherwise) moved the duty
0.55 points at 3.2 GHz and 0.45 at 1.6 GHz; the same step on drv's xqn moved it 0.19 points. The
pad's spread is larger than the three parts added in quadrature, so they partly add within a sample.

Attempt 1 (scratch copy, not kept): cmlbuf's input pair as two Nx=1 instances a side in place of
one, the same 1 mA tail. Over ten tt samples (nine ran; the extra instances change the draws, so
the samples are not the same ones) the pad's spread at 3.2 GHz fell from 1.54 to about 0.86 points
and every sample that ran held 48.8 to 51.4%. The ring ran 2% slower at band 11, code 32 (3.089
against 3.152 GHz), and the nominal tt run and one sample stopped in xring.xqst at 1.6 GHz
(doc/notes/ringdrv-step.md). The change is not kept: it costs ring range (band 0 reaches 3.73 GHz
at ss_hot against the range budget's 3.55) and it was not run through the ring bench.

The ring's own 0.5 points (one sigma) already take three quarters of the 2 points that the budget
allows at 3 sigma, and the ring is outside this bench's reach. Making the buffer's devices larger
buys nothing under the kit's model (its sigma does not shrink with Nx). Parallel instances average
it as the square root of their count, but each further Nx=1 input device adds at least its 2.2 fF
of base-emitter junction (the model's cje) to a ring node, and attempt 1 still leaves about 0.9
points of sigma at the pad. The fix that covers the ring too is a slow duty loop: the pads' mean
difference, filtered well below 1.6 GHz, amplified by a large-area MOS pair (its own offset must
stay under about 0.3 mV, a tenth of a point) and fed back as a current into the buffer's loads.
Note that such a loop nulls the mean of PADP - PADN, which is 50% duty only while the two pads
swing equally.

## Attempt 2: a duty loop (blocks/dcc.sp)

The duty loop senses the pads through 1.3 kohm rppd into the gates of an sg13_hv NMOS pair (40/4 um,
160 um^2 a device), integrates on its PMOS mirror's output node, and a second hv NMOS pair
(60/0.45 um, 240 uA tail) compares that node with the mirror's diode and sinks the difference from
the driver's buffer's loads (BOP, BON). The loop nulls the pads' mean difference. It takes 0.39 mA
from VDD25 (1 mW) and adds six MOS devices to the loop deck. It settles to 1% of the start-up kick
within 15 ns, so the bench now runs each rate 15 ns (48 and 24 cycles) and prints the duty's drift
(the last four cycles against the four before them) and the pads' mean over the last four cycles,
which is the loop's own residual offset.

Over ten tt samples (bench ringdrv, schematic, signoff sim ... --samples 10, 2026-12-20) nine ran and
every one held 48 to 52%. Sample 2 stopped at 4.92 ns of the 3.2 GHz run in xring.xqst, the ring's
step stop (doc/notes/ringdrv-step.md); the new devices change the draws, so these are other samples
than attempt 1's. The figures are given below (points of duty, nine samples).

| figure, tt | 3.2 GHz | 1.6 GHz |
|---|---|---|
| pad duty, lowest and highest | 48.20, 50.81 | 48.41, 50.67 |
| pad duty, sigma | 0.74 | 0.65 |
| ring duty, sigma | 0.73 | |
| buffer duty after correction, sigma | 0.96 | |
| pads' mean, sigma (mV) | 2.16 | 1.99 |
| drift, highest magnitude | 0.06 | 0.28 |
| swing, lowest (mVppd) | 277.8 | |

The nominal tt run read 50.00% and 49.93% at 294.2 mVppd (300.6 before), 3.170 GHz at band 11,
code 32. The nominal runs at the other corners are given below; their samples were not run.

| corner | duty 3.2 GHz | duty 1.6 GHz | f, GHz (band, code 32) | swing, mVppd | CPU, minutes |
|---|---|---|---|---|---|
| tt | 50.00% | 49.93% | 3.170 (11), 1.591 (44) | 294.2 | 1.44 |
| ss_hot | 49.99% | 49.96% | 3.396 (3), 1.638 (34) | 341.1 | 1.92 |
| ff_cold | 50.00% | 49.95% | 3.217 (17), 1.608 (56) | 273.6 | 2.66 |

The frequency is taken over the last four of 48 cycles; the ring's period still beats by
about 1% over the first 30 cycles of the run, and 3.152 GHz was a three-cycle reading early in a
9-cycle run, so the two are not the same measure. The pad's duty follows the pads' mean at about
0.35 points a millivolt: what is left is the loop's own offset, 2.2 mV (one sigma) against the
1.2 mV that the first stage's area gives (sample 3, -5.2 mV, sets the lowest duty). Its cause is not
isolated: the second pair's offset reaching through a first-stage gain lower than the 100 of the
operating point (its output carries 50 mV of ripple from the buffer's swing through the second
pair's gate-drain capacitance) is the first suspect.

## Attempt 3

Not made in this round. The step would be the residual offset: a first stage whose gain holds under
the ripple (a smaller second pair, or a capacitor from OA to ND that takes the ripple off the
difference), checked by running sample 3 with the loop's outputs cut (same draws) to split the
offset between the stages.
