Tarcs design review
===================

The plan was reviewed by reading, with concrete cases worked through it, at four points: its first
version (R1 to R16), a second reading of the plan and the specification before the loop ran (S1 to
S3), the first transistor loop, rerun at tt (L1 to L13), and the plan as revised after that loop
(V1 to V5). No requirement was eased. The table below gives each finding with its failing case, its
severity, the fix, the test or run that must show the fix, and its status. A status of the form
"pending: KEY" names the part that is not built yet, as listed in signoff/pending. Each figure
names its bench and run; all come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - Every cold start at N = 32 and 16. A count held within one DIV cycle leaves the ring up to
       50 MHz off, far beyond the few MHz that the detector holds, so the loop beats, drops lock or
       settles on a neighbouring harmonic.
     - critical
     - After the count loop, DIV is phase-locked to MID by a gear-shifted digital PI, and the
       handover waits for it, so the mean frequency error at handover is zero.
     - The model's cold starts (at least 100 a corner, every rate) printing the error at
       handover; the logic bench's cold starts.
     - Built in ctrl (PLL state, doc/ctrl.md) and mirrored in the model. Cold starts lock at all
       five rates in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures). The model's cold starts on the typical tt parameters lock in
       100 of 100 (python3 -m model tests/cases/model_params_tt.json, 2026-12-20); the fitted
       rows at each corner stand pending (tarcs:spec:lock_time, harmonic).
   * - R2
     - N = 32 or 28, about a third of targets. The band search returns a band whose centre is 0.75
       of a DAC span from the target, and the DAC stays pinned at a rail.
     - critical
     - The chosen band and its neighbour are both counted and the nearer kept. A DAC at a rail
       steps the band. Three failed passes set CALFAIL.
     - The logic bench with a target at a band edge and one that no band reaches; the model's
       cold starts across band edges.
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): seven band-edge targets lock with codes within 10 of mid-code, and a
       target no band reaches sets CALFAIL with the band parked. The model's fitted cold starts
       stand pending (tarcs:spec:lock_time, harmonic).
   * - R3
     - f_high at ss_hot, f_low at ff_cold. Sixteen binary bands with a 12% DAC span cover at most
       2.65:1, against about 4.3:1 needed over corners.
     - critical
     - 32 bands (B[4:0], lshv and bandcap widened), since taken to 64 by S1.
     - The ring bench at every corner (rows range_low, range_high, band_overlap).
     - Met with 64 bands at every corner: tt 1.119 to 4.526 GHz, overlap 71.7%; ss_hot 0.965 to
       3.739 GHz, 68.7%; ff_cold 1.338 to 5.526 GHz, 74.8% (ring bench, clean-clone signoff run, 2026-12-20).
   * - R4
     - bw_max at N = 16, bw_min at N = 32. A fixed window, an off-centre beta, coarse trim steps
       and the wrong held quantity spread the bandwidth about 2.65x.
     - major
     - A window of about 0.45 Tring chosen by SEL, beta 0.185, a 4-bit trim in steps of 1.1, and
       Kpd Gm / Icell held by deriving all four from one rppd reference.
     - The model's bw_min and bw_max at every corner and rate; the window at each SEL from the
       model bench.
     - Pulse's windows and gmprop's trim steps are measured on their block benches. The model on
       the fitted parameters reads 2.14 to 2.93 MHz at tt, 1.05 to 2.06 at ss_hot and 0.65 to 3.25
       at ff_cold (model bench, clean-clone signoff run, 2026-12-20): bw_max is met, bw_min is not
       at ss_hot and ff_cold (pending: tarcs:spec:bw_min).
   * - R5
     - In lock the bang-bang path limit-cycles over 67 to 93 cycles, so "a sign change every 16
       decisions" never holds, while a 3 to 12 MHz beat satisfies it.
     - major
     - The lock watch samples DIV at REF and LATE around MID. LOCK needs 256 cycles inside the
       window, a constant count and the DAC off its rails.
     - Logic bench cases "clean lock flags LOCK" and "5 MHz beat must not flag LOCK".
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): every cold start flags LOCK, and a 5 MHz beat drops it within 72 cycles
       and never raises it in 2000.
   * - R6
     - A 45-degree reference step is four whole ring periods, or drives gmprop far past its
       range, and an rms over 60 cycles lets a model with beta doubled score 8.7%.
     - major
     - A step of 10 degrees of ring phase (8.7 ps at 3.2 GHz), with step_err_pct over the first
       15 cycles.
     - The agree bench at each corner; a planted circuit fault that moves beta.
     - The agree bench runs at each corner: 118.6% at tt, 50.59% at ss_hot and 91.09% at ff_cold
       (agree bench, clean-clone signoff run, 2026-12-21, schematic; pending: tarcs:spec:agreement,
       doc/notes/agree-step.md). The planted fault gmprop_copy_ratio
       (beta doubled) moves bw_max to 8.86, 7.48 and 8.41 MHz at tt, ss_hot and ff_cold (model
       bench, 2026-12-20 and 2026-12-21).
   * - R7
     - Lock at the low-bandwidth end at ff_cold. At 6 kHz a step the integral crossover reaches
       0.5 to 2 MHz and peaking 5.6 dB.
     - major
     - A 20-bit accumulator with 14 bits of sigma-delta (0.4 kHz a step), and the lock gear KI
       taken from a table indexed by TRIM.
     - The model's peaking row with the bang-bang element and modelled noise.
     - The accumulator and modulator are built (rtl/ctrl_integral.sv) and run in the transistor
       loop. Peaking on the fitted parameters: 1.02 dB at tt, 2.68 at ss_hot, 2.04 at ff_cold
       (model bench, clean-clone signoff run, 2026-12-20; pending: tarcs:spec:peaking).
   * - R8
     - About 550 devices at 150 to 300 points a ring period: 40 to 80 minutes a corner, twice
       with the agreement run.
     - major
     - The loop bench times a 20 ns slice first and takes the two-run form where the whole run
       passes 30 minutes a corner.
     - The run times that each bench prints; CI's wall time.
     - Shown at tt: about 11 s a simulated ns, so the whole run projects to hours and the bench
       uses the two-run form (doc/notes/loop-run-time.md).
   * - R9
     - A 100 kohm rppd and a comparator input sized for 5 mV add about 110 fF to the sample node,
       and the leak pole falls to 1.2 to 2 times the bandwidth.
     - minor
     - Node within 65 fF with Cs about 50 fF and tau 3 to 5 ns; comparator offset budget 25 mV.
     - The loop bench's node run (sample_node_ff, leak_tau_ns).
     - Measured at tt: 87.7 fF, tau 4.71 ns (loop bench, node run, 2026-12-20). The node is over
       65 fF, a budget that L8 has since replaced (pending: sample-node-ss-hot).
   * - R10
     - Every cold start. DIV sampled by REF aliases near 100 MHz, a binary count read across a
       carry is off by about 8, and the flow never times DIV.
     - critical
     - A DIV-clocked Gray counter synchronised into REF, DIV a second clock in the flow, and an
       input delay on DEC.
     - Logic bench cases with DIV at 0.5 and 1.9 times REF and the DIV edge swept through REF;
       the flow's slack rows with both clocks.
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): DIV at 0.5 and 1.9 times REF reads 32 and 121 edges, the edge swept
       through the window in 10 ps steps with jitter gives no LOL, and a read in the Gray
       counter's increment step is off by one at most (Icarus can't show a metastable bit:
       doc/ctrl.md). The flow's slack rows stand pending (flow).
   * - R11
     - At N = 32 a neighbouring harmonic gives 20.625 DIV edges in 20 reference cycles, counted
       as 20 in 37.5% of alignments.
     - minor
     - count_err from edge times, 20 Tref over the mean DIV period less 20, so a neighbour reads
       0.625 and fails the row.
     - The loop bench; tests/test_loopfig.py on the recorded neighbour and right-harmonic cases.
     - Shown: the neighbour reads 0.6258 and fails the count row (kept as an expected miss), the
       right harmonic 0.0009 (make unit).
   * - R12
     - 6 mA into 50 ohm back-termination and a 100 ohm load gives 300 mVppd, not 600, and 600
       would need 12 mA.
     - minor
     - A driver budget of 300 mVppd (at least 250) at 6 mA.
     - The ringdrv bench's swing beside the duty; the loop bench's power row.
     - Shown at tt: 303.4 mVppd beside 51.75 mW (loop bench, transistors run, 2026-12-20). The
       ringdrv bench prints the pad swing beside the duty: 294.2 mVppd at tt with the duty loop
       (bench ringdrv, 2026-12-20).
   * - R13
     - Lock at -40 C, then warming to 125 C. rppd moves the ring 2 to 3% at a fixed code, and some
       lock codes sit only 1 to 1.5% of f from a rail.
     - major
     - Headroom from every lock code to either rail of at least the drift plus 1% (about 4% of f).
     - The model bench's drift at a fixed code from -40 to 125 C; a model case holding lock
       through the slide.
     - The ring bench's headroom by the logic's band rule: 5.81% at tt, 6.23% at ff_cold, 2.32%
       at ss_hot (clean-clone signoff run, 2026-12-20; pending: tarcs:spec:headroom). The model
       bench measures the drift (f at -40 C 0.976 and at 125 C 1.032 of f at 27 C, tt), but its
       slide outruns the lock gear's slew and drops LOCK (pending: model-drift-lock).
   * - R14
     - The 2.5 V rail rises 5 us late, or the ring never starts. The search reads zero edges and
       winds the DAC to a rail with no flag.
     - major
     - RSTN's release synchronised to REF, a wait for two plausible DIV counts, a restart after
       8 us, and CALFAIL after three failed passes.
     - The model's start-up with the rails ramped in both orders; logic bench cases for a ring
       that never starts and a target no band reaches.
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): a ring that never starts holds ctrl in its start state, a target no band
       reaches sets CALFAIL after three passes. The model bench measures the start-up with the
       rails in both orders (benches/model/start.sp): bias settles in 349 and 357 ns for the two
       orders at tt (model bench, clean-clone signoff run, 2026-12-20).
   * - R15
     - REFIN stops in lock. Every flop of ctrl is clocked by REF, so LOCK stays high while the ring
       drifts.
     - major
     - A REF watchdog in the DIV-clocked part: 4 DIV cycles with no REF edge clear LOCK and raise
       LOL.
     - A logic bench case with REF stopped for 2 us and restarted.
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): LOCK low 31 ns after the first missing edge, LOL raised, relock in
       15.1 us.
   * - R16
     - SEL written from N = 32 to 16 in lock. The recovery keeps the old band, and SEL changing
       mid-count gives div48 a mixed modulus.
     - major
     - Any SEL write drops LOCK and PDEN and restarts the search. SEL enters div48 through two
       flops and loads at terminal count.
     - Logic bench cases with SEL written in each step and in lock; the div48 bench with SEL
       changed mid-count.
     - Shown in the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures): SEL written in each step and in lock (32 to 16, 16 to 32 and adjacent
       pairs) relocks in 14.8 to 16.8 us with TRIM measured again. The div48 bench with SEL changed
       mid-count is not run.
   * - S1
     - Binary band capacitors step the fastest bands by several % of f against a DAC span of
       about 12%, so a 3.2 GHz lock code sits under 4% of f from a rail and temperature drift puts
       the DAC on its rail. Measured with 32 bands at tt: a step of 5.76% against a span of
       11.71% (ring bench, 2026-12-20).
     - major
     - 64 bands (B[5:0]), and the ring bench's headroom_pct computed with the logic's band rule.
     - headroom_pct, a project row with min 4 (as L6).
     - Built: 64 bands (B[5:0]) and headroom_pct by the logic's band rule: 5.81% at tt, 6.23% at
       ff_cold, but 2.32% at ss_hot at 3.2 GHz (ring bench, clean-clone signoff run, 2026-12-20; pending: tarcs:spec:headroom).
   * - S2
     - The transistor loop starts at the right code with only a phase error, so it passes every
       row with its integral path dead or inverted.
     - major
     - The settling run starts 0.5 MHz off as well as out of phase and prints integral_pull_pct.
     - integral_pull_pct, a project row with min 50; SP and SN swapped at cmp read about -100
       (as V4).
     - Built: the settling run starts 0.5 MHz off; integral_pull_pct 100% at tt (loop bench, run
       settle, 2026-12-20). The swapped SP/SN case has not been run.
   * - S3
     - The 0.7 ns REF-MID spacing is set at pulse's pins, but DIV is sampled inside ctrl behind a
       clock tree that REF drives and MID does not.
     - major
     - DIV sampled by three matched flops clocked straight from the REF, MID and LATE pins ahead
       of any clock tree; MID and LATE defined as clocks in the flow.
     - The flow's routed skew against the window's margin at both corners.
     - Built in ctrl: DIV is sampled by three flops clocked straight from the REF, MID and LATE
       pins. The flow's clocks and routed skew stand pending (lock-window-flops, flow).
   * - L1
     - idac with bias at tt, 14 cells off for 4.5 ns and back: each cell's driver dumps about
       80 fC into the shared VPB line, which rose 90 mV, and the output fell from 129.2 to
       114.7 uA (23 MHz) for about 500 ns. The sigma-delta's dither walks the output too.
     - critical
     - A current-steering cell with an always-on source, settling within 0.1 cell after a
       14-cell step or a dither burst.
     - idac's block bench (14-cell step, 1000 cycles of dither, RC bypassed and in); the loop
       locking at tt.
     - Fixed: a five-device current-steering cell. idac bench at tt: step error -0.0011 cell,
       settling 10.2 ns, dither error -0.0092 cell, met at ss_hot and ff_cold too
       (doc/notes/idac-bias-kick.md). With it the loop locks at tt (wander 9.7 deg, run settle,
       2026-12-20).
   * - L2
     - The loop deck at tt. The asynchronous preset never fires in Icarus, so 14 cells drop out
       from 1.05 ns to the first REF edge and the ring runs about 23 MHz slow.
     - critical
     - The preset held from the operating point through reset.
     - The loop bench fails if a cell leaves the start code before the first decision.
     - Fixed: RST_N falls after the operating point, d_cosim's output delay is 10 ps (its 1 ns
       default held the preset back), gates hold the start code until 1 ns
       (doc/notes/loop-start-state.md). The check's reference is the DAC's sink at t = 0 at codes k
       and k + 1, each from its own operating point (doc/notes/loop-ff-cold-start-check.md): the
       DAC started 0.0002, 0.0003 and -0.0012 cell from k + F at tt, ss_hot and ff_cold and no
       cell moved (loop bench, run transistors, clean-clone signoff run, 2026-12-21).
   * - L3
     - gmprop saturates at about 0.3 V of the detector's 0.75 V swing and holds about 2.8 MHz at
       tt, and no figure shows the hold range at the corners.
     - major
     - A hold range of at least 2 MHz at every corner, and the handover's PDEN step under
       0.5 MHz.
     - hold_mhz from the model bench at every corner, a project row.
     - gmprop redesigned for current range (half copy of the string current, 16 uA follower
       tails, Gm 7.35 uA/V at TRIM 7): the model reads 2.07 MHz on the typical tt parameters with
       the measured curve, but gmprop's input is linear to +0.44 / -0.22 V only, short of the
       +/-0.8 V asked (doc/notes/gmprop-hold-range.md, attempt 1). The fitted rows stand pending
       (tarcs:spec:hold).
   * - L4
     - CI took 85 minutes on 8 cores and about 300 CPU-minutes for two benches; the ring bench
       at ff_cold passed its time limit.
     - major
     - A CI budget with a split per bench and corner, and every bench printing its CPU time.
     - CI's printed sum and wall time.
     - Each bench prints cpu_min and .ci/run prints the sum. Not met: the clean-clone signoff run
       of 2026-12-21, with the agree bench at every corner, took about 132 minutes and 675.7
       CPU-minutes, two benches cut short by wall-clock limits on the loaded machine (pending:
       ci-budget, ring-bench-cpu, agree-bench-cpu; doc/notes/ci-wall-clock-limits.md).
   * - L5
     - The loop's slice at ss_hot stopped at 1.84 ns, timestep too small in the ring's npn13G2
       (self-heating node).
     - major
     - The ring with selft=0, and the Vbe that it leaves out noted.
     - The loop bench at ss_hot.
     - The ring and loop benches run at ss_hot (clean-clone signoff run, 2026-12-20): a Vbe / R unit for the 2.5 V CML blocks
       in bias, a 7 ps step ceiling in the ring bench, the ring bench's operating point as the loop
       deck's nodeset. The loop locks there (wander 16.07 deg). The stop's cause is still open
       and still ends one mismatch sample a corner (doc/notes/ring-ss-hot-stop.md, 26 attempts;
       pending: ring-ss-hot-stop).
   * - L6
     - 32 binary bands (S1 measured): a 3.2 GHz lock code sits at best 2.9% of f from a rail,
       while the overlap row (50%) passes.
     - major
     - 64 bands (B[5:0]).
     - The ring bench's headroom_pct at every corner, a project row (min 4).
     - Built: 64 bands; headroom_pct 5.81% at tt and 6.23% at ff_cold, 2.32% at ss_hot (ring
       bench, clean-clone signoff run, 2026-12-20; pending: tarcs:spec:headroom).
   * - L7
     - The dummy taps load ring stages 2 and 3 with 5 fF of gates against the detector's 40 fF on
       stage 1, so the stage delays differ.
     - minor
     - Dummies with the detector's gate load.
     - The ring and ringdrv benches.
     - Built: stages 2 and 3 carry the detector's two gate devices on a 0.6 V node. The ringdrv
       bench reads the ring's own duty (P3 - N3) at 49.9 to 50.1% at every corner without
       mismatch (bench ringdrv, 2026-12-20).
   * - L8
     - The sample node measured 88 fF at tt against 65 fF, while the loop gain is set by the
       measured Kpd and tau, not by the node.
     - minor
     - Node within 90 fF, with tau 3 to 5 ns at every corner as the binding target.
     - The loop bench's node run at every corner.
     - Met at tt and ff_cold: 81.7 fF, tau 4.69 ns at tt and 79.6 fF, 3.91 ns at ff_cold; ss_hot
       reads 85.6 fF with tau 5.12 ns (loop bench, node run, clean-clone signoff run, 2026-12-20;
       pending: sample-node-ss-hot).
   * - L9
     - PDEN low leaves 40 mV of SP - SN (about 0.4 MHz through gmprop), and each window kicks
       2 fC into the ring against 0.5 fC.
     - major
     - A PDEN-low residual under 5 mV, and the handover's PDEN step under 0.5 MHz.
     - The detector's block bench; the model's PDEN step.
     - PDEN-low residual fixed with enables in series with the switches: 0.008 mV at tt, 0.12 at
       ss_hot, 0.002 at ff_cold (det bench, 2026-12-20, doc/notes/ccspd-pden-residual.md). The kick
       stays at 1.95 fC (pending: ccspd-kick). The model's PDEN step is 0.26, 0.28 and 0.16 MHz
       at tt, ss_hot and ff_cold (model bench, clean-clone signoff run, 2026-12-20), met.
   * - L10
     - The README, the pending list and the notes cited runs and documents by names that mean
       nothing outside the project, and pending keys carried numbers instead of contents.
     - minor
     - Runs cited by command, corner and date; keys named for what they hold.
     - A search of the tree.
     - Done in the README, the pending list, the notes, the tests and the block comments.
   * - L11
     - The review table was Markdown without severity or fix columns, and the measurements had
       two recorded cases and no known-answer tests.
     - minor
     - This table, and pytest tests of each measurement.
     - This file; make unit in CI.
     - Done: tests/test_loopfig.py and tests/test_ringfig.py, 124 tests and one expected miss (R11).
   * - L12
     - The loop bench's decks are strings inside a 630-line class, so no deck can be opened and run
       by hand.
     - minor
     - Plain ngspice decks under benches/loop/ with a parameter include written by the script.
     - The files.
     - Done: benches/loop/loop.sp and node.sp, with setup.sp, params.sp and logic.sp written by
       benches/loop.py into each run's folder.
   * - L13
     - The all-transistor run at tt ran the ring at 3.160 GHz, 40 MHz below the preset deck's
       3.200 GHz at the same code, because the preset deck loads the buffers with 1 kohm.
     - major
     - The code taken from one run of the whole transistor deck with PDEN low; the buffers
       loaded by their real next stages.
     - The loop bench at every corner, printing the ring's frequency beside the ring bench's.
     - Done: the ring bench's buffers drive div2, and drv with its pads and 100 ohm; the code comes
       from the whole transistor deck. The loop deck still reads 0.85% below the ring bench at band
       6, code 30 at tt (3.170 against 3.197 GHz, 2026-12-20), from the ring bench's short
       measurement early in start-up (pending: ring-bench-startup).
   * - V1
     - N = 32, handover with the RC on and a 90 kHz gear. The sign lags 22 to 38 cycles, the
       accumulator rides a triangle of up to 2 MHz, and the lock gear takes over 2.2 MHz off.
     - critical
     - The integral path held for 24 decisions, then about 10 kHz a decision, halved at each sign
       change, with an error at the switch under 0.25 MHz.
     - The model's cold starts printing handover_err_mhz; the logic bench's cold starts.
     - Built in ctrl and the model: the PLL hands over the mean of its last 128 targets, the
       integral path is held 96 decisions (three RC time constants at the slowest pole), then a
       14 LSB gear halved at each sign change for up to 160 decisions. handover_err_mhz 0.13 on
       the typical tt parameters (model, 100 cold starts, 2026-12-20); cold starts lock in the
       logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures). The fitted rows stand pending (tarcs:spec:handover).
   * - V2
     - N = 32 at ss_hot. In about 15% of cold starts the band recount ties and keeps the wrong
       band, leaving the lock code 3.1 to 3.6% of f from a rail.
     - major
     - A band check from the accumulator's code: more than 2% of f from mid-code steps the band.
       headroom_pct applies the same rule.
     - The ring bench's headroom_pct; the logic bench across band edges; the model's cold starts.
     - Built into the ring bench's headroom_pct (the band check applied to the measured curves) and
       into ctrl; the logic bench (signoff sim signoff/tarcs.toml logic, 2026-12-20: 43 cases, 0 failures) locks seven band-edge targets with codes within 10 of mid-code.
   * - V3
     - The preset k + F with F = 0.6: the dither reaches the ring only through the RC, so the
       ring starts about 4 MHz low and the settling run measures the RC.
     - major
     - The RC node preset to the interpolated voltage with the sigma-delta's residue, and idac's
       output checked at t = 0.
     - The loop bench's start check at every corner (within 0.05 cell of k + F).
     - Done: the RC node preset by .ic from the preset run's two settled points; the DAC started
       -0.017 cell from k + F at tt (run transistors, 2026-12-20).
   * - V4
     - 0.5 MHz off with the lock gear at 0.35 kHz a decision, cancelling half the error takes
       7.1 us, so a 200 ns run reads 1.4% on a healthy loop.
     - major
     - integral_pull_pct as the net movement in the cancelling direction over the last 16
       decisions, in percent of 16 KI (healthy about 100, dead 0, inverted -100).
     - The loop bench at every corner (min 50); SP and SN swapped at cmp read about -100.
     - Done: integral_pull_pct 100% at tt (run settle, 2026-12-20).
   * - V5
     - 128 ring points, a 30-cycle settling run at 200 steps and the agreement's 15 transistor
       cycles need about 670 CPU-minutes for three corners against 240.
     - major
     - Budgets re-derived from the measured costs, the transistor runs in parallel with the
       settling run, and the spur from four transistor cycles at tt and ss_hot.
     - Each bench's printed CPU time and CI's sum.
     - Built: the transistor and spur runs beside the settling run, the spur from 3 cycles, the
       lock-point run dropped, the preset's codes from their own operating points side by side, one
       slice shared by the transistor and spur runs; each bench prints cpu_min and .ci/run the sum.
       The clean-clone signoff run of 2026-12-21 took 675.7 CPU-minutes: loop 102.6 (without its
       settling run), 90.1 and 62.1 at tt, ss_hot and ff_cold, agree 64.0, 53.1 and 51.6, ring
       40.8 and 36.7 (tt, ff_cold), model 15.6, 16.7 and 15.8 (pending: ci-budget, ring-bench-cpu,
       agree-bench-cpu).
