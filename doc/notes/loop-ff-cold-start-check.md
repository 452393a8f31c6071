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

- The start check: not found. This was the first ff_cold run with the ring bench's nodeset, the
  new gmprop and the bias's Vbe / R unit, and the preset took one run (no retry). The check
  compares idac's sink at t = 0 with the preset run's operating-point sink plus the fractional
  code times one cell; a 0.4 uA difference may come from an operating point that the nodeset
  steers differently in the two runs (RCBYP high in the preset, low with the RC node's .ic in the
  transistor run). Not shown.
- The headroom: the DAC spans about 8.9% of f in the fast bands at ss_hot, against 11.2% at tt,
  while the band step stays about 2 to 3%, so the lock code at 3.2 GHz lands 14.6 codes from a
  rail. The figure is the first at ss_hot, since the ring's transients ran there.
- The fault: with gmprop's copy doubled, one trim's Gm is not measured at ss_hot and ff_cold
  (the sweep's range), and the bench fails rather than printing a figure. signoff counts a crash
  as no catch.

## Fix

None yet. All three stand in signoff/pending with these figures.
