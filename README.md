# Tarcs

Tarcs is transistor-level clocking IP on open process kits. This macro is the clock multiplier for
the transmit side of a die-to-die link on IHP SG13G2. It multiplies a 100 MHz reference to a
forwarded clock of 1.6 to 3.2 GHz in 400 MHz steps (N = 16 to 32), for lanes of 3.2 to 6.4 Gb/s at
double data rate. Its phase detector is a complementary charge-sampling detector with a defined
leak, which samples an HBT CML ring oscillator directly at each reference edge. The loop is hybrid:
an analog proportional path (a MOS transconductor into the ring's control node) and a bang-bang
digital integral path (comparator, 20-bit accumulator, first-order sigma-delta, 63-cell thermometer
current DAC). A sequencer in SystemVerilog (ctrl) finds the band, measures the ring's gain and sets
the trim, locks frequency and then the divider's phase, and hands over to the detector. A slow duty
loop (dcc) holds the pad's duty at 50%. Every analog block is a hand-written SPICE subcircuit on the
kit's devices. An edge-by-edge Python model, fitted to block runs at each corner, carries cold
starts, bandwidth, jitter and the hold range.

## Block diagram

```
REFIN ─50Ω─► refrx ─REF─► pulse ─SMP/SMPB (window)─► ccspd ─SP/SN─┬─► gmprop ─IPROP─┐
                            ├─STB ─────────────────────► cmp ◄─────┘                   │
                            └─MID, LATE (to ctrl)        │ DEC                          ▼
             ┌──────── ctrl (SystemVerilog) ◄────────────┘                 CTRL (2.5 V) ► ring ─► cmlbuf ► drv ─► PADP/PADN
             │  B[5:0] ► lshv ► bandcap (every ring stage)                  ▲             │  ─► ccspd (AC-coupled taps)
             │  T[62:0], RCBYP ► idac ─IINT─────────────────────────────────┘             └─► cmlbuf ► div2 ► div2 ► cml2cmos ► div48 ─DIV─► ctrl
             │  TRIM[3:0] ► gmprop,  SEL[2:0] ► div48 and pulse,  PDEN ► ccspd
bias ─► every block's reference current, and VCM for the detector        PADP/PADN ─► dcc ─► the driver's buffer's loads
```

## Results

The table gives each row's figure at each corner with the bench and run that made it, and whether
it comes from the model, the schematic or an extracted layout. `schematic` is the transistor
netlist with junction areas and estimated wire loads; nothing is drawn or extracted yet. `model`
is the edge-by-edge model on parameters fitted at the same corner by the model bench. Unless a
cell says otherwise, the figures come from `signoff run signoff/tarcs.toml` through .ci/run on a
clean clone with an empty HOME (commit f10d398, 2026-12-23, started 08:14), which ended SIGNOFF
OPEN: its spec check took 37 minutes and its faults 6, every fail is on signoff/pending, and the
three faults in place are caught. Later commits change documents and signoff/pending only. Rows
not met stand in signoff/pending with their reason.

| row | figure | limit | tt | ss_hot | ff_cold | bench, run | from |
|---|---|---|---|---|---|---|---|
| 1 range, low end | ring.f_low_ghz | <= 1.6 GHz | 1.109 | 0.952 | 1.332 | ring | schematic |
| 1 range, high end | ring.f_high_ghz | >= 3.2 GHz | 4.441 | 3.671 | 5.413 | ring | schematic |
| 1 band overlap | ring.overlap_pct | >= 10 % | 74.3 | 71.6 | 76.5 | ring | schematic |
| headroom (own row) | ring.headroom_pct | >= 4 % | 5.61 | 4.55 | 6.46 | ring | schematic |
| 2 lock time | model.lock_us | <= 20 us | 18.25 | 18.71 | 17.97 | model, 100 cold starts, none unlocked | model |
| 2 wrong harmonic | model.wrong_harmonic | 0 | 0 | 0 | 0 | model, 100 cold starts | model |
| 3 bandwidth, least | model.bw_min_mhz | >= 2 MHz | 3.07 | 3.40 | 3.23 | model, spread over records 1.0, 0.8, 0.9% | model |
| 3 bandwidth, most | model.bw_max_mhz | <= 6 MHz | 4.63 | 4.94 | 4.48 | model, spread 2.2, 0.8, 1.2% | model |
| 3 peaking | model.peaking_db | <= 2 dB | 0.039 | 0.034 | 0.023 | model | model |
| 4 jitter | model.jitter_ps | <= 8 ps | **8.63** | 7.52 | **10.54** | model (noise from .noise and impulse sensitivity; the ring 8.52, 7.44, 10.37 ps of it) | model |
| hold range (own row) | model.hold_mhz | >= 2 MHz | 2.70 | 2.81 | 2.44 | model | model |
| handover error (own row) | model.handover_err_mhz | <= 0.25 MHz | **1.04** | **0.78** | **1.09** | model, 100 cold starts | model |
| PDEN step (own row) | model.pden_step_mhz | <= 0.5 MHz | 0.19 | 0.27 | 0.11 | model | model |
| trim ratio (no row) | model.kpd_gm_per_icell | within 15% over corners | 0.572 | 0.546 | 0.542 | model (Kpd 0.178, 0.183, 0.153 V/rad; Gm7 13.50, 11.93, 15.20 uA/V; cell 4.19, 4.01, 4.28 uA) | model |
| gmprop response (own rows) | gmprop.gm_peak, gm_floor | <= 1.1, >= 0.9 | 1.000, 0.955 | 1.013, 0.940 | 1.000, 0.967 | gmprop, TRIM 0, 7, 15 into CTRL's network | schematic |
| gmprop step (own rows) | gmprop.gm_settle_ns, gm_overshoot_pct | <= 5 ns, <= 10 % | 1.96, 0.42 | 2.24, 3.17 | 1.70, 0.38 | gmprop, 20 mV step | schematic |
| gmprop large signal (own row) | gmprop.gm_large_err_pct | <= 5 % | 0.79 | 1.24 | 0.61 | gmprop, at the detector's peak (N = 32 and 16, both signs) | schematic, refrx, pulse, ccspd, cmp running |
| gmprop offset (own row) | gmprop.gm_offset_mv | +/-5 mV | 1.18 | 3.57 | -0.65 | gmprop | schematic |
| 5 reference spur | loop.spur_dbc | <= -32 dBc | -75.38 | -52.14 | - | loop, run spur (3 cycles at 200 steps) | schematic, every block |
| 6 duty | ringdrv.duty_pct | 48..52 % | 49.75 | 49.81 | 49.82 | ringdrv | schematic, CTRL on gmprop and idac |
| 6 duty over mismatch | ringdrv.duty_pct, 10 samples | 48..52 % | 49.37..50.20 | 49.34..50.23 | 49.34..50.33 | ringdrv, samples | schematic, CTRL on gmprop and idac |
| 7 power | loop.power_mw | <= 70 mW | 48.81 | - | - | loop, run step (last 8 cycles) | schematic, every block |
| lock: start error | loop.start_err_deg | >= 45 deg | 91.06 | 68.54 | 86.80 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| lock | loop.wander_deg | <= 20 deg | 4.16 | 12.51 | 4.72 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| integral pull (own row) | loop.integral_pull_pct | >= 50 % | 100 | 100 | 100 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| right harmonic | loop.count_err | -0.5 .. 0.5 | 0.0000 | -0.0015 | 0.0008 | loop, run step (16 cycles) | schematic, every block |
| correction | loop.correction_deg | the right sign (no row) | +11.56 | +27.81 | +0.62 | loop, run step (degrees back from the step edge) | schematic, every block |
| f_lock (no row) | loop.f_lock_ghz | within 0.2 MHz of 3.2 GHz | 3.20002 | 3.19984 | 3.20007 | loop, run step (last 8 cycles) | schematic, every block |
| start code (own rows) | loop.start_dac_err_cells, start_cells_moved | +/-0.05 cell, 0 | -0.0023, 0 | -0.0004, 0 | -0.0014, 0 | loop, run step | schematic, every block |
| DAC step, settling, dither (own rows) | idac.step_err_cells, settle_ns, idac_dither.dither_err_cells | +/-0.1 cell, <= 20 ns, +/-0.1 cell | -0.0009, 12.4, -0.0088 | -0.0008, 19.0, -0.0119 | -0.0019, 9.3, -0.0067 | idac, idac_dither | schematic |
| agreement | loop.step_err_pct | <= 20 % | **20.84** | **25.02** | 4.29 | loop, run step less its still twin against the model stepped less still (attempt 7) | model against schematic, every block |
| logic bench | logic.cases, failures, reset | >= 6, 0, 0 | 43, 0, 0 | | | logic (no corner) | RTL in Icarus, model's plant |
| flow | flow.* | see the lock | - | | | flow (not built) | - |

Figures in bold miss their limit. The ringdrv figures over mismatch are the same run's samples.

gmprop is one degenerated sg13_hv PMOS pair with no loop of its own (doc/notes/gmprop-one-pair.md).
Its own bench (benches/gmprop/gmprop.sp) drives it at TRIM 0, 7 and 15 into the ring's CTRL network:
Gm(f) / Gm(0) stays within 0.94 to 1.01 up to 100 MHz, a 20 mV step settles within 5% in 1.7 to
2.3 ns, and its cycle-mean output at the detector's S-curve peak (N = 32 and 16, with refrx, pulse,
ccspd and cmp running) is within 1.4% of Gm times its mean input, at every corner (the clean-clone
run above) and at the four crossings (gmprop bench by hand, 2026-12-23, schematic). The detector's
leak is 52 kohm, so its loaded node's time constant is 3.80, 4.54 and 3.35 ns at tt, ss_hot and
ff_cold (the model bench's fit in the same run). The model reads
bandwidth and peaking from paired modulated and unmodulated runs over four records, with their
spread over records under 2.5% in the same run (doc/notes/model-response-seeds.md), and carries CTRL's answer as fitted
on the ring alone. The rows it still misses (jitter, handover) rest on the ring's own noise, which
the noise redesign takes up. The loop bench's transistor figures and the agreement come from its
step run and the step run's still twin, both started at the detector's measured zero
(doc/notes/agree-step.md).

The loop bench uses the specification's two-run form, because the whole transistor loop projects
to hours a corner (doc/notes/loop-run-time.md). Its runs are plain ngspice decks
(benches/loop/loop.sp and node.sp) in run folders of their own, which the script fills with small
includes; each folder can be rerun by hand. In order:

1. `slow`: 30 ns of the whole deck with refrx, pulse, cmp, cml2cmos and div48 as stand-ins, PDEN
   low and RCBYP high. Its final values of the slow nodes (the references, the band banks' switch
   nodes, the detector's coupled gates, VCM) become state.sp, which every later whole-deck run
   holds or checks at t = 0 (doc/notes/loop-slow-nodes.md). The ring's seven follower outputs at
   the run's last instant start every later run with the ring on transistors mid-swing, so that
   its frequency is within about 0.5 MHz of its settled value from 6 ns on, where from its
   operating point it had swung by up to 45 MHz over 15 ns (doc/notes/loop-ss-hot-correction.md).
2. `preset`: the band and a first code from the ring deck's points by the logic's band rule, then
   the whole transistor deck (PDEN low, RCBYP high) at the two codes around it, each from its own
   operating point and side by side (a second pair where 3.2 GHz lies outside the first). This
   gives the two codes around 3.2 GHz, the DAC's sink and RC voltage at each (the start check's
   reference), the sampling window's centre, the sample nodes' final values and the fit of the
   behavioural ring.
3. `fit`, beside the preset from the moment its band is known: the blocks that the step response
   reads, measured at the corner with the model bench's code (benches/model.py, step_fields):
   the detector's S-curve, leak and kick, gmprop's Gm and step response at TRIM 5, the
   comparator's offset, the ring's kick sensitivity and CTRL's response on the ring alone (a
   current step against the unstepped run, fitted as a delay and a pole). The S-curve's zero is
   where the step and spur runs start.
4. `node`: the sample node's capacitance and leak from an AC run.
5. Side by side: `settle` (ring and dividers behavioural, fitted; every other block on
   transistors; 0.5 MHz off and at least 45 degrees out of phase: start_err_deg, wander_deg,
   integral_pull_pct), `step` (every block on transistors, from the detector's measured zero for
   17 reference cycles, every reference edge from the third on 10 degrees of ring phase late:
   count_err over its 16 cycles, the correction of the step, f_lock, power_mw and the pad swing
   over its last 8 cycles, the start check), `still` (the step run with no step, for the
   agreement) and, at tt and ss_hot, `spur` (every block on transistors, 3 cycles from the
   detector's zero at 200 steps a ring cycle, the spur over the last two: spur_dbc). The step,
   still and spur runs share one short `slice` of the whole deck, which places their first
   reference edge.

The agreement is taken on the step run and its still twin (benches/stepmodel.py). The
transistors' response is the stepped run's phase less the still run's at each edge, so the ring's
own settling after its start drops out. The model, on the fit's block runs and the preset's two
codes, starts at the runs' first reference edge from the state that the bench set there (the
detector's zero, the preset's held voltage, the start code with its RC node and the sigma-delta
cleared, 3.2 GHz at that code) and runs the same 17 edges with and without the step, and
step_err_pct is rms(model - transistors) over rms(transistors) over the 15 edges after the step.
Nothing is read from the runs but the response they are judged on.

Every transient runs at a maximum step fixed in advance for its deck and corner, at most 0.8 of the
smallest step at which that deck has stopped there: the whole loop deck at 5 ps, its settling deck
at 6.25 ps and its spur deck at 1.5625 ps; the ring deck at 8, 6.4 and 10 ps at tt, ss_hot and
ff_cold; the other decks as their notes give (doc/notes/loop-step-choice.md,
ring-step-choice.md, model-step-choice.md, ringdrv-fixed-step.md). No bench
reruns a stopped run: ngspice's 'timestep too small' fails the bench, with the device and the time
named. benches/spice.py runs every bench's ngspice sessions, and benches/ringpoints.py the ring
deck's points that the ring, loop and model benches share.

The gmprop bench (benches/gmprop/gmprop.sp, a plain deck) carries three copies of gmprop at TRIM 0,
7 and 15, each into its own copy of the ring's CTRL network (the level-shift npn diode, Rc and the
DAC's mid-code sink), their inputs behind 1 kohm with the hold capacitor and the leak. Its
large-signal runs add refrx, pulse, ccspd, cmp and a fourth gmprop as the detector's real load,
with the ring tap at the S-curve's peak of each sign at N = 32 and 16, and the copies follow the
detector's nodes.

The ringdrv bench (benches/ringdrv/ringdrv.py and its deck) carries the ring, its band banks
through lshv, gmprop at zero input and idac with its static cells merged on CTRL, the driver's
buffer, drv, the bondpads and 100 ohm on transistors, fed from the bias block, at 3.2 and 1.6 GHz
(doc/notes/ringdrv-ctrl-blocks.md).

Every bench prints its CPU time (cpu_min) at each corner, and .ci/run prints the sum, the wall time
and nproc. The Makefile runs signoff with -j set to three quarters of nproc. Each bench corner
runs one ngspice process of its own, and a further one only while it holds a token from a pool of
nproc less -j (files under build/pool, $TARCS_POOL, locked one process at a time), so no more
ngspice processes run at once than the machine has cores, and a bench with runs to spare takes the
cores that others leave idle. A bench's longest chain (the loop bench's settling run, the model
bench's impulse-sensitivity deck) holds its own process, and its other runs wait for tokens. No
bench reads another bench's runs. Every whole-deck run of the loop bench after the first
takes its operating point from a one-step op run's nodes as a nodeset, which saves gmin stepping
(about 48 CPU-seconds a run at tt, doc/notes/loop-op-gmin.md). The whole decks write idac's cells
that never switch in a run as instances of idac's own cell with m (the ring and start-up decks by
binary groups of the code, the loop decks outside the logic's window of 29 cells),
which is exact in a deck without mismatch, and the loop decks use KLU
(doc/notes/loop-idac-merge.md).

CPU-minutes by bench and corner, from the clean-clone run of .ci/run of commit f10d398 (2026-12-23,
started 08:14, 8 cores): 187.0 in all, 43 minutes of make test (the spec check 37, the faults 6),
within the budget's 300 and 50 before the layout and the flow, and under the goal of 200. The same
benches cost 243.7 CPU-minutes in the previous clean-clone run of the same blocks that day (the loop
44 to 46 a corner), so a figure can move by a quarter with the machine's load. Every bench makes
what it uses at its corner; no bench reads another bench's runs.

| bench | tt | ss_hot | ff_cold | guide a corner |
|---|---|---|---|---|
| loop (settle, step, still, spur, preset; fit and the rest) | 33.48 (6.68, 7.79, 7.70, 5.00, 1.30) | 32.61 (6.83, 7.60, 7.48, 4.31, 1.36) | 35.84 (6.65, 10.35, 10.13, -, 2.87) | 48 |
| ring | 7.36 | 9.77 | 8.00 | 18 |
| model | 5.08 | 4.93 | 5.61 | 8 |
| gmprop | 1.65 | 1.49 | 1.48 | 2 |
| ringdrv with its 10 samples | 4.17 | 3.72 | 4.79 | 6 |
| idac, idac_dither | 0.35, 2.32 | 0.38, 2.29 | 0.40, 2.30 | 4 |
| logic (no corner) | 0.67 | | | 2 |
| faults (all corners) | 18.3, of which the doubled-Gm fault's model bench 16.2 | | | 24 in all |

Plots: doc/plots/tuning_tt.png (all 64 bands at tt, ring bench) and doc/plots/lock_tt.png (ring
phase at the reference edges, SP - SN and the DAC code, loop bench run settle at tt), both from
the clean-clone run of 2026-12-21 (commit 36507e8).

## Commands

The project needs `signoff`, the project's tested sign-off command (installed on this machine;
`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failing item is on the pending list (signoff/pending), which CI prints.

Set up and run the main job (the transistor loop at the typical corner, its figures, and the lock
plot doc/plots/lock_tt.png); the loop bench at tt took 40.5 CPU-minutes and 22 minutes of wall time
beside the rest of CI (clean-clone run of commit 9f05043, 2026-12-23), less wall time with the eight
workers that `make loop` gives it:

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt -r requirements-plots.txt && make build && make loop

Pass the tests (signoff run, whole, on each configuration in signoff/; CI runs this through
.ci/run):

    make test

Other targets are listed below.

| target | what it runs |
|---|---|
| make ring | the ring bench at tt, and doc/plots/tuning_tt.png |
| make agree | the loop bench at tt, then its comparison of the model with the transistor step run |
| make logic | the logic's bench: the Icarus reset test and the cocotb cases of ctrl around the model's plant (about 3 minutes) |
| make unit | pytest tests of the measurements, the fit, the model and the logic bench's reading |

## Layout of the repository

- blocks/: one leaf block a file (blocks/NAME.sp), and blocks/tarcs.sp, the top level that
  instantiates them (not a listed cell). doc/blocks.md is the contract: ports, signs, currents.
- rtl/: the logic. ctrl.sv is the sequencer and register block (doc/ctrl.md), ctrl_integral.sv the
  integral path that it instantiates.
- model/: the edge-by-edge loop model (parameters, plant, the sequencer's algorithm, loop, rows;
  `python3 -m model PARAMS.json --seed 1`).
- benches/: the command benches that signoff runs, each with its plain decks: ring.py (ring/),
  loop.py with stepmodel.py (loop/), model.py with modelfit.py (model/), logic/ (reset test and
  cocotb bench), ringdrv/ (a command bench with its deck). loopfig.py and ringfig.py hold the figures' reductions.
  cosim/ holds the logic's wrapper for ngspice's d_cosim, blocks/ the block design benches
  (`signoff sim benches/blocks/NAME.toml NAME`, crossings.toml for the corner crossings), and
  behavioural/ the stand-ins of the settling run.
- signoff/: tarcs.limits.toml (the locked rows, an equal copy of the specification's lock),
  tarcs.toml (the configuration), pending (what is not met or not built, with reasons).
- tests/: the pytest tests, cases/ (inputs the project writes), faults/ (the planted faults).
- doc/: ctrl.md (the sequencer), blocks.md, design_review.rst (the design review's findings, their
  fixes and their tests), notes/ (each design failure, its cause and fix), plots/ (the plots and
  the scripts that make them).
