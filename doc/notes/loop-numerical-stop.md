# Loop bench: numerical stops at tt and the operating point at ss_hot

## What failed

Three loop bench runs failed on the simulator rather than on the circuit (loop bench, schematic,
2026-12-20).

| run | corner | what stopped |
|---|---|---|
| preset0, with 1 kohm behind every static control | tt | 'timestep too small' at 50.2 ns in xtop.xdv1.xqhm2 |
| transistors, from the window's centre plus 20 degrees | tt | 'timestep too small' at 107.6 ns of 113.4 in xtop.xring.xqst |
| preset0, with the bias's Vbe / R unit in place | ss_hot | no operating point: gmin stepping and source stepping both fail at xtop.xbias.xqv |

## Cause

The first two are the stop recorded in doc/notes/ring-ss-hot-stop.md: the whole deck's Newton
iteration diverges at some steps, the last step falls to delmin/8, and the device named is only
the first to hit a limit. The same runs had passed with the same devices and slightly different
inputs (the clean-clone run of the day before the 1 kohm change, and from the lock point rather
than the window's centre), so the stop moves with the trajectory and the step, not with the
design.

The third came with the bias block's Vbe / R unit for the 2.5 V CML blocks
(doc/notes/bias-ptat-2v5.md). Its loop (npn13G2, hv NMOS follower, hv PMOS mirror) has a
zero-current state beside the working one, and from the loop deck's default starting point
neither gmin nor source stepping reaches the working one at 125 C. The ring bench's deck, which
holds the same bias, starts from a nodeset of its own operating point and converges.

## Fix

- The loop bench writes nodeset.sp into every run folder: the ring bench's operating point at the
  same corner (band 32, code 32), renamed into the top level, for the instances that both decks
  share (bias, ring, detector, the buffers, both div2 and the driver). Band banks, level shifters,
  the DAC and gmprop are left out, because their nodes depend on the band, code and trim. A
  stand-in has none of its cell's inner nodes, so its lines are dropped (with KLU a nodeset on a
  missing node can end the run with 'out of memory'). With it the operating point at ss_hot
  converges in one dynamic gmin pass (preset0 by hand, 2026-12-20).
- A run of the whole transistor deck that stops with 'timestep too small' runs once more with its
  step divided by 1.13, and the bench prints a note with the first run's stop. The settling run
  and its slices are not rerun this way, because the stand-in ring's frequency is fitted at 50
  steps a cycle.
- The 1 kohm behind the static controls was taken out again and stays open
  (loop-static-inputs in signoff/pending).

After the fix, the loop bench ran whole at tt and at ss_hot (2026-12-20) with no stop.
