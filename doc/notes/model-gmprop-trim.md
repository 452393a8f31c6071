# Model: gmprop's TRIM read past its measured curve

## What failed

The plant applied TRIM to gmprop's large-signal curve by scaling its input: the current at SP - SN
= v and TRIM t was the TRIM 7 curve at (v + offset) Gm(t) / Gm(7). The control deck measured that
curve over -0.39 to +0.40 V (the clean-clone run's tt parameters, 2026-12-23), so at TRIM 15 every
input past about 0.19 V read the curve's end, while the detector holds about 0.74 V at N = 32 and
1.03 V at N = 16 at the S-curve's peak. The one-pair gmprop (blocks/gmprop.sp) does not trim that
way either: TRIM2..0 set the share of its pair's current that reaches CTRL and TRIM3 halves the
degeneration, so its curve at any TRIM is close to the TRIM 7 curve scaled in current.

## Fix

The plant scales the TRIM 7 curve's output by Gm(t) / Gm(7), at the input v + offset
(model/plant.py, advance_ring and Plant.prop_current). The control deck sweeps the TRIM 7 curve from
-VDD12 to +VDD12 in 10 mV steps (benches/model/ctrl.sp), so SP and SN reach the rails about VCM at
VDD12 / 2. Past the curve's ends their currents are held, which the detector can't drive beyond.

gmprop's step is now read over 10 ns after the step, from a run of 20 ns after it (GM_HORIZON and
GM_RUN in benches/model.py), in place of 100 ns from a run of 220 ns, which the old gmprop's ringing
needed. The model's convolution then takes 24 taps a substep in place of 240.

## Check on the one-pair gmprop

The control and step decks were run by hand at tt on the netlist of commit 067e4bd (schematic,
2026-12-23), and the model bench's own run later that day read the same values. The table gives the
readings.

| reading | value |
|---|---|
| Gm at TRIM 0, 7, 15 | 3.921, 7.309, 14.926 uA/V |
| offset (TRIM 0 and 15 cross) | +1.14 mV of SP - SN (gm_offset_v = -1.14 mV) |
| curve span | -1.20 to +1.19 V after the offset is taken out |
| curve over Gm7 v | 0.994, 0.983, 0.971 at -0.6, -1.0, -1.2 V; 0.997, 0.988, 0.979 at +0.6, +1.0, +1.19 V |
| step at 0.5, 1, 1.5, 2, 4 ns | 0.275, 0.866, 0.975, 0.991, 0.999 of its settled change |
| step at 10 and 50 ns (100 ns read) | 0.9994, 1.0000 |
| step within 5% from | 1.5 ns |

The step dips to -0.135 at 0.25 ns, just after the 20 ps input edge, and never overshoots. The 10 ns
read gave the step within 0.0004 of the 100 ns read at every time above, and the deck took 1.1 CPU-s
in place of 8.1.
