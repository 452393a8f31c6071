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
is the edge-by-edge model on parameters fitted at the same corner by the model bench. The figures
come from `signoff run signoff/tarcs.toml` through .ci/run on a clean clone with an empty HOME
(commit e6f2c1f, 2026-12-21), unless the cell names another run. That run ended SIGNOFF FAIL on
two wall-clock limits, not on a figure: the loop bench's settling run at tt was killed by the
bench's own 45-minute limit for one ngspice run, and the ring bench at ss_hot by signoff's 60-minute
time-out, with the machine's load at 13 to 20 on eight cores (doc/notes/ci-wall-clock-limits.md).
Both limits were removed or raised after that run, which was not repeated. Rows not met stand in
signoff/pending with their reason.

| row | figure | limit | tt | ss_hot | ff_cold | bench, run | from |
|---|---|---|---|---|---|---|---|
| 1 range, low end | ring.f_low_ghz | <= 1.6 GHz | 1.119 | 0.965 (a) | 1.338 | ring | schematic |
| 1 range, high end | ring.f_high_ghz | >= 3.2 GHz | 4.526 | 3.739 (a) | 5.526 | ring | schematic |
| 1 band overlap | ring.overlap_pct | >= 10 % | 71.7 | 68.7 (a) | 74.8 | ring | schematic |
| headroom (own row) | ring.headroom_pct | >= 4 % | 5.81 | **2.32** (a) | 6.23 | ring | schematic |
| 2 lock time | model.lock_us | <= 20 us | 17.86 | 18.18 | 17.51 | model, 100 cold starts | model |
| 2 wrong harmonic | model.wrong_harmonic | 0 | 0 | 0 | 0 | model, 100 cold starts | model |
| 3 bandwidth, least | model.bw_min_mhz | >= 2 MHz | 2.32 | 2.28 | **0.63** | model | model |
| 3 bandwidth, most | model.bw_max_mhz | <= 6 MHz | 3.67 | 3.02 | 3.25 | model | model |
| 3 peaking | model.peaking_db | <= 2 dB | 1.34 | 1.39 | **2.13** | model | model |
| 4 jitter | model.jitter_ps | <= 8 ps | **8.31** | **8.01** | **10.61** | model (noise from .noise and impulse sensitivity) | model |
| hold range (own row) | model.hold_mhz | >= 2 MHz | **1.82** | **1.62** | 2.42 | model | model |
| handover error (own row) | model.handover_err_mhz | <= 0.25 MHz | **1.07** | **1.27** | **1.10** | model, 100 cold starts | model |
| PDEN step (own row) | model.pden_step_mhz | <= 0.5 MHz | 0.26 | 0.28 | 0.16 | model | model |
| temperature slide | model.drift_lock_ok (no row) | 1 | 1 | **0** | 1 | model, 12 C/ms from -40 to 125 C and back | model |
| 5 reference spur | loop.spur_dbc | <= -32 dBc | -60.63 | -49.45 | - | loop, run spur (3 cycles at 200 steps) | schematic, every block |
| 6 duty | ringdrv.duty_pct | 48..52 % | 50.04 | 49.94 | 50.04 | ringdrv | schematic |
| 6 duty over mismatch | ringdrv.duty_pct, 10 samples | 48..52 % | 49.30..50.58 (9 of 10 ran) | 49.40..51.01 (9 of 10) | 49.26..50.54 (9 of 10) | ringdrv, samples | schematic |
| 7 power | loop.power_mw | <= 70 mW | 52.94 | - | - | loop, run transistors | schematic, every block |
| lock: start error | loop.start_err_deg | >= 45 deg | 90.15 (b) | 68.39 | 86.91 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| lock | loop.wander_deg | <= 20 deg | 7.73 (b) | 18.53 | 7.78 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| integral pull (own row) | loop.integral_pull_pct | >= 50 % | 100 (b) | 100 | 100 | loop, run settle | schematic, ring and dividers behavioural (fitted) |
| right harmonic | loop.count_err | -0.5 .. 0.5 | 0.0038 | 0.0012 | 0.0026 | loop, run transistors (10 cycles) | schematic, every block |
| correction | loop.correction_deg | the right sign (no row) | +50.91 | +10.60 | +41.40 | loop, run transistors | schematic, every block |
| start code (own rows) | loop.start_dac_err_cells, start_cells_moved | +/-0.05 cell, 0 | 0.0002, 0 | 0.0003, 0 | -0.0012, 0 | loop, run transistors | schematic, every block |
| DAC step, settling, dither (own rows) | idac.step_err_cells, settle_ns, idac_dither.dither_err_cells | +/-0.1 cell, <= 20 ns, +/-0.1 cell | -0.001, 10.2, -0.009 | 0.002, 15.2, -0.006 | -0.002, 7.5, -0.011 | idac, idac_dither | schematic |
| agreement | agree.step_err_pct | <= 20 % | **118.6** | **50.6** | **91.1** | agree | model against schematic, every block |
| logic bench | logic.cases, failures, unknown_outputs | >= 6, 0, 0 | 43, 0, 0 | | | logic (no corner) | RTL in Icarus, model's plant |
| flow | flow.* | see the lock | - | | | flow (not built) | - |

Figures in bold miss their limit. (a) The ring bench at ss_hot from a run of the same bench with two
workers (ring bench, ss_hot, 2026-12-21), its figures equal to the clean-clone run of 2026-12-20.
(b) The settling run at tt from a run of the settling and spur runs alone (loop bench, tt,
2026-12-21, the same preset code 37.0014), equal to a later run of the whole bench. At tt the
transistor run stops numerically at 50 steps a ring cycle and runs through at 5.53 ps; the bench
prints the stop, so signoff counts none of the loop's figures at tt, and those rows stand in
signoff/pending. The transistor runs sit 0.4 to 1 MHz off 3.2 GHz,
because the preset reads the ring before its start-up creep ends, so the correction keeps one sign
at every corner and the agree bench's transistor loop has not settled when the step comes
(doc/notes/loop-ss-hot-correction.md, doc/notes/agree-step.md). The model's misses follow from the
fitted ring noise, gmprop's linear range (+0.44 / -0.22 V against the +/-0.8 V that the detector
swings to at N = 16) and the trim's nominal, which rests on tt's gains; signoff/pending gives each
with its figures.

The loop bench uses the specification's two-run form, because the whole transistor loop projects
to hours a corner (doc/notes/loop-run-time.md). Its runs are plain ngspice decks
(benches/loop/loop.sp and node.sp) in run folders of their own, which the script fills with four
small includes; each folder can be rerun by hand. In order:

1. `preset`: the band and a first code from the ring bench's deck by the logic's band rule, then
   the whole transistor deck (PDEN low, RCBYP high) at the two codes around it, each from its own
   operating point and side by side (a second pair where 3.2 GHz lies outside the first). This
   gives the two codes around 3.2 GHz, the DAC's sink and RC voltage at each (the start check's
   reference), the sampling window's centre and the fit of the behavioural ring.
2. `node`: the sample node's capacitance and leak from an AC run.
3. Side by side: `settle` (ring and dividers behavioural, fitted; every other block on
   transistors; 0.5 MHz off and at least 45 degrees out of phase: start_err_deg, wander_deg,
   integral_pull_pct), `transistors` (every block on transistors, 10 cycles from 20 degrees off
   the window's centre: count_err, the correction, power_mw, the pad swing and the start check)
   and, at tt and ss_hot, `spur` (every block on transistors, 3 cycles from the window's centre at
   200 steps a ring cycle, the spur over the last two: spur_dbc). The transistor and spur runs
   share one short `slice` of the whole deck, which places their first reference edge.

The agree bench (benches/agree.py, deck benches/agree/agree.sp) runs the loop bench's preset, then
the whole transistor deck from lock for 18 reference cycles with every edge from the fourth on 10
degrees of ring phase late. Beside it, the model bench's decks give the model what the step
response reads (the detector's S-curve, leak and kick, gmprop's Gm at each trim, the comparator's
offset, the ring's kick sensitivity), and the model takes the same step from the same code.
step_err_pct is rms(model - transistors) over rms(transistors), over the 15 edges after the step.

Every run starts from the start code held in the DAC's cells from the operating point, with the
RC node preset to the fractional code (doc/notes/loop-start-state.md), and from the ring bench's
operating point as a nodeset (doc/notes/loop-numerical-stop.md). Every bench prints its CPU time
(cpu_min) at each corner, and .ci/run prints the sum.

Plots: doc/plots/tuning_tt.png (all 64 bands at tt, ring bench) and doc/plots/lock_tt.png (ring
phase at the reference edges, SP - SN and the DAC code, loop bench run settle at tt), both from
the same clean-clone run.

## Commands

The project needs `signoff`, the project's tested sign-off command (installed on this machine;
`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failing item is on the pending list (signoff/pending), which CI prints.

Set up and run the main job (the transistor loop at the typical corner, its figures, and the lock
plot doc/plots/lock_tt.png); the loop takes about 50 minutes of wall time and 90 to 100 CPU-minutes on a quiet machine (loop bench, tt, 2026-12-21):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt -r requirements-plots.txt && make build && make loop

Pass the tests (signoff run, whole, on each configuration in signoff/; CI runs this through
.ci/run):

    make test

Other targets are listed below.

| target | what it runs |
|---|---|
| make ring | the ring bench at tt, and doc/plots/tuning_tt.png |
| make agree | the agree bench at tt: the model against the transistor loop under a 10-degree reference step |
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
  loop.py (loop/), model.py with modelfit.py (model/), agree.py (agree/), logic/ (reset test and
  cocotb bench), ringdrv/ (a deck with its post script). loopfig.py and ringfig.py hold the figures' reductions.
  cosim/ holds the logic's wrapper for ngspice's d_cosim, blocks/ the block design benches
  (`signoff sim benches/blocks/NAME.toml NAME`, crossings.toml for the corner crossings), and
  behavioural/ the stand-ins of the settling run.
- signoff/: tarcs.limits.toml (the locked rows, an equal copy of the specification's lock),
  tarcs.toml (the configuration), pending (what is not met or not built, with reasons).
- tests/: the pytest tests, cases/ (inputs the project writes), faults/ (the planted faults).
- doc/: ctrl.md (the sequencer), blocks.md, design_review.rst (the design review's findings, their
  fixes and their tests), notes/ (each design failure, its cause and fix), plots/ (the plots and
  the scripts that make them).
