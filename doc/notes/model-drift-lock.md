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

## Compiled lock gear

The slide still cost about a minute of the model's 1.4 CPU-minutes on the tt test parameters, in
plain Python at about 21 us a locked cycle. Its edges in the lock gear now run in a Numba kernel
(model/lockgear.py) that holds the plant's cycle and the sequencer's lock gear, sigma-delta,
synchronisers and lock watch as model/logic.py clocks them. The kernel stops ahead of every edge
at which the silence check or the lock watch acts (LOCK set, lock lost), and the Python path takes
that edge and any relock, then hands the lock gear back. The plant's normal draws are taken from
its own generator in the same order, and every float operation keeps the Python path's order
without fastmath, so both paths give the same figures to the last bit.

gmprop's convolution (`_dot` in model/plant.py) now reads its history through a slice. Numba's
wrap-around check on the old index had kept its vector loop from loading the history directly, and
the slice doubles its speed. Its reduction order is unchanged: the dot product gave the same bits
as before on random inputs of nine lengths from 1 to 529 taps at every start, and the model's
figures below are the same.

The equality is checked in tests/test_model.py. On 4000 locked edges and on a slide of 8000 edges
fast enough to lose and retake the lock six times, the compiled slide gives the same (held, low,
high) as the Python path. On 4000 edges with a CTRL delay of 1.5 ns and a gmprop step over 20 ns,
every attribute of the plant and the sequencer ends equal and the next normal draws agree. A slide
of 166 667 edges in lock calls the Python plant on none of them.

The table gives the slide's CPU time (one core, `rows.drift_lock` with seed 1, Numba's compile of
about 3.8 s included) and the whole `python3 -m model PARAMS --seed 1`, before and after, run on
2026-12-22. The first file is tests/cases/model_params_tt.json, whose gmprop answers at once; the
second is the same file with gm_step_s = 0, 2, 5, 20 and 220 ns and gm_step = 0, 0.5, 1.1, 0.98
and 1.0 (528 taps), longer than the model bench's 100 ns read of gmprop's step. Every printed figure of
the model, the slide's included, is the same before and after.

| Parameters          | Slide before, s | Slide after, s | Model before, min | Model after, min |
|---------------------|----------------:|---------------:|------------------:|-----------------:|
| test case           |            59.0 |           12.2 |             1.376 |            0.449 |
| gmprop step 220 ns  |            74.2 |           16.8 |             1.666 |            0.516 |

| Parameters          | drift_lock_ok | drift_code_min | drift_code_max |
|---------------------|--------------:|---------------:|---------------:|
| test case           |             1 |        16.8972 |        31.1230 |
| gmprop step 220 ns  |             1 |        16.8969 |        31.1232 |

Over its 2.75 million edges the kernel costs about 3.1 us an edge on the test case and 4.7 us with
the long gmprop step, where the convolution takes the difference.
