# Loop bench at ff_cold: the start check fails, the ring's headroom at ss_hot, the model fault

## What failed

Three items of the clean-clone signoff run (schematic, 2026-12-20) failed outside the pending list.

| item | figure | limit |
|---|---|---|
| loop at ff_cold, run transistors, start check | the DAC sinks 150.399 uA at t = 0, -0.086 cell from the start code 29.952 (150.797 uA) | +/-0.05 cell |
| ring bench at ss_hot, headroom_pct | 2.32% at 3.2 GHz (band 5), 3.80% at 2.8 GHz | at least 4% |
| fault gmprop_copy_ratio | bw_max 2.93 to 8.86 MHz at tt, but the faulted model bench exits 1 at ss_hot and ff_cold (Gm measured at 15 of 16 trims) | caught at every corner it runs |

At ff_cold the settling run had locked (wander 6.82 deg, start error 92.96 deg, integral pull
100%) before the transistor run stopped the bench.

## Cause

- The start check: the check's reference mixed two states. Its sink at the start code was the
  preset run's operating-point sink at code 29 plus 0.952 of a cell, and the cell was the
  difference of the running sinks at codes 30 and 29, read 15 and 5 ns after each code arrived.
  The running sink at a held code kept moving by 0.2 to 0.4 uA while the RC node (equal to X with
  RCBYP high) stayed within 0.02 mV: at code 29 it fell 0.25 uA after the first reference edge, at
  code 30 it rose 0.33 uA from 17 to 32 ns, and at code 31 it fell 0.12 uA. The two cells read
  4.64 and 3.95 uA, though X stepped 2.20 and 2.15 mV. In the operating point the DAC gives
  4.22 uA a cell (codes 29, 30 and 31 at ff_cold), and with that cell the transistor run's sink at
  t = 0 (150.399 uA) lies within 0.001 cell of the start code. The sink moves with the reference
  path's first edge: a slice of the same deck with no reference edge holds its sink within
  0.04 uA over 13 ns, so the comparator's and pulse's activity reaches the DAC's or gmprop's
  output, probably through the shared bias. That coupling is the idac's and bias's matter and
  stays open.
- The headroom: the DAC spans about 8.9% of f in the fast bands at ss_hot, against 11.2% at tt,
  while the band step stays about 2 to 3%, so the lock code at 3.2 GHz lands 14.6 codes from a
  rail. The figure is the first at ss_hot, since the ring's transients ran there.
- The fault: with gmprop's copy doubled, one trim's Gm is not measured at ss_hot and ff_cold
  (the sweep's range), and the bench fails rather than printing a figure. signoff counts a crash
  as no catch.

## Fix

- The start check: the preset runs each code from its own operating point, where the DAC is
  settled from t = 0, two codes side by side (doc/notes/loop-run-time.md). The check's reference
  is the operating-point sink at k and k + 1 (cell_op_ua), the same state as the transistor run
  at t = 0, and the error is counted in that cell. At ff_cold (loop bench, schematic, 2026-12-21)
  the preset read codes 30 and 31 at 3.19899 and 3.20654 GHz (preset_code 30.133, cell_op_ua
  4.217), and the transistor run's start check read -0.0012 cell (start_dac_err_cells), with no
  cell moved. At tt it read +0.0002 cell (preset_code 37.0014, cell_op_ua 4.116). The old stepped
  preset had put 3.2 GHz at code 29.952 at ff_cold: its code 30 read 3.20046 GHz 20 ns after the
  step, 1.5 MHz above the same code from its operating point. Every loop row at ff_cold was met in
  that run (start_err_deg 86.91, wander_deg 7.775, count_err 0.0026, integral_pull_pct 100).
  Both codes' frequencies are read early in the ring's start-up, which leaves the transistor run
  about 1 MHz off 3.2 GHz (doc/notes/loop-ss-hot-correction.md).
- The headroom and the fault: none yet. Both stand in signoff/pending with these figures.
