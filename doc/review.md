# Tarcs: the design review's findings and the tests that show their fixes

The findings R1 to R16 come from the review of the plan (the project's design review of its
architecture, held before any circuit existed). Each row names the test or run that shows its fix,
and its status here. "shown" means the named run was made and its figure is in the README's table or
the issue's closing note; "pending" means the part that shows it is not built yet, and signoff/pending
lists that part.

| finding | what it is | test or run that shows the fix | status |
|---|---|---|---|
| R1 | handover leaves the ring up to half a harmonic off | the model's cold starts (>= 100 a corner, every rate) printing the frequency error at handover; the logic bench's cold starts | pending: the sequencer, the model and the logic bench come in the next issue |
| R2 | band search can pick a band the DAC can't reach | the logic bench (target at a band edge; no band reaches: CALFAIL); the model's cold starts across band edges | pending: next issue |
| R3 | sixteen bands can't cover the range at every corner | 32 bands (B[4:0], lshv, bandcap); the ring bench at all three corners, every adjacent pair's overlap (rows range_low, range_high, band_overlap) | shown at tt in development (ring bench, schematic: 1.137 to 4.472 GHz, smallest overlap 49.7%); all three corners are run by CI's signoff run, whose figures the issue's closing note gives |
| R4 | bandwidth after trim spreads over 2 to 6 MHz | window per SEL (pulse), 4-bit trim in steps of 1.1 (gmprop), the model's bw_min and bw_max at every corner and rate | in part: pulse's windows and gmprop's trim steps are measured on their block benches; the rows need the model (next issue) |
| R5 | the lock flag never rises in lock and rises in a beat | the logic bench's cases "clean lock flags LOCK" and "5 MHz beat must not flag LOCK" | pending: next issue |
| R6 | the agreement bench can't see the errors it exists to catch | the agree bench (10 degree step, first 15 cycles); a planted circuit fault that moves beta | pending: next issue |
| R7 | a coarse integral step gives peaking over 2 dB | the 20-bit accumulator with 14 bits of sigma-delta (rtl/ctrl_integral.sv); the model's peaking row | in part: the accumulator and modulator are built and run in the transistor loop; the row needs the model |
| R8 | the whole transistor loop may not fit CI | the loop bench times a 20 ns slice and prints the projected and the actual run time (slice_run_s, projected_run_min, run_min); CI's wall time | shown: the tt slice of the whole transistor loop took 215 s for 20 ns (10.7 s a simulated ns); the whole run projects to hours, so the bench uses the two-run form (doc/notes/loop-run-time.md) and prints each run's time |
| R9 | the sample node is not 50 fF and the leak pole moves | the loop bench's node run: the sample node's capacitance and tau from an AC run at the operating point (sample_node_ff, leak_tau_ns) | measured, fix not reached: 87.7 fF at tt (over the 65 fF budget: gmprop's inputs), tau 4.71 ns (inside 3 to 5 ns); listed in signoff/pending as sample-node-65ff |
| R10 | ctrl can't count DIV by sampling it with REF | the DIV-clocked Gray counter; logic bench cases with DIV at 0.5 and 1.9 x REF and the DIV edge swept through REF | pending: the sequencer and its bench, next issue |
| R11 | a whole-edge count passes a neighbouring harmonic | count_err from edge times (benches/loopfig.py), run by the loop bench; `make unit` runs it on a neighbour-harmonic case recorded from the behavioural loop held at 3.3 GHz (tests/cases/neighbour_harmonic.csv), which must read 0.625 and fail the row | shown: 0.6258 on the recorded neighbour case, 0.0009 on the right one (make unit, in CI) |
| R12 | the driver's swing and power don't add up | drv at 6 mA with 2 x 50 ohm back-termination; the loop bench prints the pad swing (pad_swing_mvppd) beside the power | shown at tt: 303.4 mVppd at the pad beside power 51.75 mW (loop bench, run transistors, clean-clone CI run) |
| R13 | temperature drift after lock can run the DAC to a rail | the model bench's drift at a fixed code from -40 to 125 C; a model case holding lock through the slide | pending: next issue (and issue 4 case 1, which questions D7's binary bands) |
| R14 | calibration starts blind and has no exit on failure | the model's start-up run with the rails ramped in both orders; logic bench cases for a ring that never starts and a target no band reaches | pending: next issue |
| R15 | loss of the reference is never flagged | a logic bench case: REF stopped for 2 us and restarted | pending: next issue |
| R16 | a rate change re-enters at the wrong step and reaches div48 mid-count | logic bench cases with SEL written in each step and in lock; the div48 bench with SEL changed mid-count | pending: next issue |

## Second review of the plan (issue 4)

Three cases found by reading the plan and the specification, before the loop ran. Each is entered
here as it stands for the design now; the project's own review table is this file.

| case | what it says, in short | status | the test or run that shows it |
|---|---|---|---|
| 1 | binary band capacitors make the fastest band steps about 9% of f, so a lock code near 3.2 GHz keeps under 2% from a rail and temperature drift (about 3%) runs the DAC to a rail; the overlap row cannot see it | still open (listed): the ring bench at tt gives a fastest-pair step of 5.8% of f against a DAC span of 11.5% in band 0, so a lock code sits at least about 2.9% of f from a rail only at the best position; the 4% headroom of D7 is not met everywhere | the ring bench prints step_fast_pct (the fastest pair's step) and span_fast_pct (the DAC's span in band 0) beside overlap_pct; the headroom of the lock code to either rail at each rate and the drift from -40 to 125 C need the model bench (next issue); listed in signoff/pending |
| 2 | the transistor loop passes every row with its integral path dead or inverted: it starts at the right code and the proportional path alone removes the phase error | not built yet (listed) | the rule: a transistor-loop run preset about 0.5 MHz off frequency, once each way, in the settling gear, that fails unless the accumulator moves to cancel the error and the sampled voltage falls towards zero. The loop bench's runs start at the right code and do not show it; listed in signoff/pending |
| 3 | the lock window ignores ctrl's clock-tree delay: DIV is sampled at flops behind a tree that REF drives and MID does not, and the flow times neither MID nor LATE | not built yet (listed) | the rule, for the sequencer and its flow: sample DIV in three matched flops clocked straight from the REF, MID and LATE pins, ahead of the clock tree; define MID and LATE as clocks; check the routed skew against the window's margin at both corners. pulse's MID and LATE delays are on its block bench; listed in signoff/pending |
