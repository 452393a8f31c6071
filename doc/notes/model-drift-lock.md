# Model: lock lost in the temperature slide

## What failed

The model bench printed drift_lock_ok = 0 at every corner. The slide moved the ring from the
corner's own fit to its -40 C fit, on to its 125 C fit and back to the corner's fit, in a fixed
700 000 reference cycles. On the tt fit LOCK dropped after 8057 cycles with the code at 28.99,
far from a rail.

## Cause

The slide was faster than the lock gear can follow. Its first leg took the ring from 27 C to
-40 C in 100 000 cycles (1 ms), about 77 MHz/ms at 3.2 GHz. In lock the accumulator moves one
2^-14 cell a decision, and the smallest DAC step in the codes the slide needs at tt is 4.9 MHz, so
the lock gear slews about 31 MHz/ms, or 27 C/ms at the ring's 1.15 MHz/C. A user of the PLL
would not expect the lock to ride out a ramp of 67 C/ms.

A slide inside the slew needs several million cycles, and the plant and sequencer cost about
93 us a cycle in Python, so the test was also too slow to run at the right rate.

## Fix

The slide now runs at 12 C/ms, under half the slew, from the corner's temperature to -40 C, to
125 C and back: 330 C in 2.75 million reference cycles at every corner. The ring's multiplier is
linear in temperature between the cold fit, the corner's own fit and the hot fit. The lock watch
and the DAC's headroom are judged as before (LOCK over the whole slide, the accumulator's lowest
and highest code).

The per-cycle path was made cheaper without changing a result:

1. The scalar interpolations in the ring's edge loop are written out in Numba in place of
   np.interp, which built an array at each of the 50 calls a cycle (12 us to 3.5 us a cycle).
2. The plant takes its normal draws from the generator in blocks once the ring has started. A
   block holds exactly the values that single draws give, in the same order.
3. The flicker sections are kept as Python floats and summed in NumPy's pairwise order, and the
   detector's S-curve is read by an exact scalar interpolation with the window gain cached.
4. The constant decays are computed once, and the sequencer dispatches its state by a table and
   reads the DIV edges as Python floats.

On the tt fit every printed row other than the slide's is unchanged to its printed digits, and a
locked run of 20 000 cycles ends on the same accumulator and ring phase to the last bit. A locked
cycle now costs about 25 us (plant 17, sequencer 8) in place of 93.

## Result

The table below gives the slide's figures from `python3 -m model` on the model bench's parameter
files of the clean-clone signoff run of 2026-12-20 (schematic), run on 2026-12-21 with seed 1, and the model's whole CPU time.

| Corner  | drift_lock_ok | drift_code_min | drift_code_max | CPU before, min | CPU after, min |
|---------|--------------:|---------------:|---------------:|----------------:|---------------:|
| tt      |             1 |          15.23 |          42.49 |            1.60 |     1.67, 1.92 |
| ss_hot  |             0 |          13.36 |          64.00 |            1.97 |     1.54, 1.76 |
| ff_cold |             1 |           9.55 |          30.41 |            2.13 |     1.52, 1.71 |

The CPU times were taken on a shared machine, and the same run varied by about a quarter between
runs (each pair of figures is two runs giving the same rows). The "before" runs kept the old slide, which lost
lock early and then ran the sequencer's acquisition states for the rest of its 700 000 cycles.

The ss_hot fit still loses the lock. Its slide starts at 125 C in band 5, and LOCK drops after
955 482 cycles, near 10 C, with the code at 62.4. At the top codes the DAC's step falls to about
2 MHz, so the lock gear's slew there is about 12.5 MHz/ms, no faster than the ramp. The band
cannot reach 3.2 GHz at -40 C in any case: at code 63 it gives 3.150 GHz on the -40 C fit. This
is a shortage of DAC range in one band over the whole temperature span at ss, not an error of the
model, and it stays a miss until the ring's bands or the DAC's range are changed.
