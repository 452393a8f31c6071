# Agree bench: the step run simulated twice

## What failed

In the clean-clone signoff run of 2026-12-21 the agree bench's 170 ns step run at tt took over 47
CPU-minutes, against about 24 expected from the loop bench's transistor run at the same 5 ps step.
Its log (agree/tt/step/loop.log) holds two "Initial Transient Solution" sections.

## Cause

The deck includes state.sp, whose .meas lines check the slow nodes at t = 0. With .meas lines in
the netlist, ngspice's batch mode runs the .tran once more after the .control block ends. The loop
deck ends its .control block with `quit` for this reason; the agree deck did not.

## Fix

benches/agree/agree.sp ends its .control block with `quit`. The measures still print, since they
run with the block's `run` (the loop bench reads the same start check that way). Not yet rerun:
the step run's cost with the fix is expected near half, and agree-bench-cpu keeps the measured
figure until a run shows it.
