# idac's static cells merged in the whole decks, and KLU in the loop and agree decks

## Cause
The clean-clone run of .ci/run of commit 2939f51 (2026-12-21) took 152 minutes and 784.7
CPU-minutes on 8 cores, against CI's 120 minutes. A profile of 6 ns of the loop bench's transistor
run at ss_hot (perf, 2026-12-21) put 49% of the CPU in psp103.osdi and 15% more in the libm calls
it makes: the PSP devices set the cost, about 10 ms a Newton iteration for the deck's 883, four
iterations a step. idac carries 201 of them, and in every whole deck most of its 63 cells never
switch: the ring deck runs each point at a fixed code, the model bench's impulse-sensitivity and
start-up decks at a fixed code, and the loop and agree decks drive only the logic's window of 29
cells; the cells below it are held on, those above it off.

## Fix
- Cells that are in one state share every terminal voltage (VDD12, VSS, VPB, VR, X and their
  input), and no whole deck has mismatch, so a group of them is one instance of idac_cell with m =
  their count. The decks keep idac's own idac_core and idac_cell, sizes and wire loads; only the
  composition of the 63 cells is written differently:
  - ring.sp and start.sp: six groups of m = 1, 2, 4, 8, 16 and 32, code k on the groups of its
    binary digits (k rounded as the thermometer rounds it), each group's input through 1 kohm / m.
    18 PSP devices in place of 189. isf.sp had them too until the merged deck stopped once at its
    6 ps step at tt (doc/notes/model-step-choice.md); it keeps idac's 63 cells.
  - loop and agree decks (benches/loop.py, idac_window): the window's 29 cells one by one, the
    cells below it as one instance (m = low) on the held-on T0, those above it as one instance on
    the held-off T62. 96 of the whole deck's 883 PSP devices saved (564 to 468 in the settling
    run's deck). A cell's node exists only where that cell lies in the run's window, so the
    nodeset from the op run leaves out idac's cell nodes.
- ctrl.sp and noise.sp keep idac's 63 cells: the model bench measures idac's code curve and noise
  there, and both are cheap.
- KLU in the loop and agree decks (the ring and model decks had it): the transistor run's first
  20 ns at ss_hot gave the same waveforms as Sparse 1.3 to 1e-8 V and 7e-6 ps on the ring's
  crossings, in 208 CPU-s against 238 (loop bench's folder run by hand, 2026-12-21). vntol 10 uV
  with abstol 1 nA, as the ring deck has them, cut 15% more but moved the ring's crossings by
  0.18 ps over those 20 ns (0.2 degrees), too much for the agree bench's 10-degree step; not taken.

## Two failures on the way
- The first preset run at tt with both changes ended at its operating point with KLU's 'out of
  memory' (loop bench to the preset, tt, 2026-12-21): the nodeset from the op run named the T
  inputs of the merged cells, which now drive no device, and KLU holds no diagonal entry for a net
  that only a source drives. The nodeset now leaves out the deck's own nets (sources, bridges and
  those inputs) and idac's cell nodes.
- The clean-clone run of .ci/run of commit 43bcda8 then failed the loop bench's settling run at
  tt the same way ("The needed element doesn't exist in the matrix, but KLU mode cannot create a
  new element"): with the ring side behavioural, the top level's nets P2 to N3, the dividers' and
  the driver's nets are driven by the stand-ins' sources alone. With any stand-in in a run the
  nodeset now leaves out every net of the top level (loop.nodeset_text); the settling deck of that
  run then found its operating point at tt (by hand, 50 ps). The transistor and spur runs at tt,
  whose blocks are all transistors, had run through with those nets.

## Shown by
- idac's output at code 20 with 63 cells and with two merged groups (m = 20 on, 43 off), op at
  ss_hot, CTRL at 1.4 V: 87.853413 against 87.853413 uA (1.5e-9 relative), VPB, VR and X to 1 uV.
- Ring points at tt (band 9 codes 0, 32, 63; band 40 codes 0, 63; benches/ringpoints.py on the
  same points with each deck, 2026-12-21): every frequency equal to its six printed digits, 1.14
  CPU-minutes against 1.66.
- tests/test_loop.py: idac_window counts every cell once, at either end of the code range too,
  and the nodeset leaves the cells out.
- The clean-clone run of .ci/run of commit 29c67ee (2026-12-22, 8 cores) took 93 minutes and
  553.2 CPU-minutes against 152 and 784.7 for commit 2939f51: ring 77.4 CPU-minutes over the three
  corners against 121.0, model 52.1 against 70.0, loop 195.4 against 280.0 (the settling run 24.5
  against 35.0 a corner, the transistor run at tt 15.7 against 22.1 by its label), agree 137.3
  against 203.5.
  The ring bench's figures (range, overlap, headroom) were equal to their last printed digit at all
  three corners, and the loop's at tt within a few hundredths of their units (count_err -0.0042
  against -0.0040, spur -57.08 against -57.09 dBc, power 48.28 mW both). The model bench's
  parameters moved by about 1e-5 of their values; at ff_cold its one-seed figures moved more
  (README, pending: model-response-seed).
- Held-out ring points (benches/ring/heldout.csv, 16 a corner) with the merged ring deck: no stop
  at any corner (doc/notes/ring-step-choice.md).

## Limits
- Under mismatch a merged group is not its cells: the kit scales each MOS draw by 1/sqrt(m), so
  the group draws the mean of its cells. idac alone over 24 seeds gave 140.68 +/- 2.02 uA merged
  against 140.65 +/- 1.95 uA with its 63 cells (doc/notes/ringdrv-ctrl-blocks.md), close enough for
  ringdrv's duty samples, which now carry idac merged.
- A wiring fault inside idac's 63-cell netlist (two cells on one T pin, say) is no longer seen by
  the whole decks; idac's own benches (idac, idac_dither) run the 63 cells at every corner.
