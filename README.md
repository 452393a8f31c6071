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

The table gives each row's figure with the bench, run and corner that made it, and whether it comes
from the model, the schematic or an extracted layout. `schematic` is the transistor netlist with
junction areas and estimated wire loads; nothing is drawn or extracted yet, and there is no model
yet. The figures come from `signoff run signoff/tarcs.toml` through .ci/run on a clean clone with
an empty HOME (2026-12-20; SIGNOFF OPEN, 63.7 minutes on 8 cores, 373.8 CPU-minutes of
simulation). Rows not met stand in signoff/pending with their reason.

| row | figure | limit | tt | ff_cold | bench, run | from | status |
|---|---|---|---|---|---|---|---|
| 1 range, low end | ring.f_low_ghz | <= 1.6 GHz | 1.120 | 1.339 | ring | schematic | met at tt, ff_cold; ss_hot no figure |
| 1 range, high end | ring.f_high_ghz | >= 3.2 GHz | 4.527 | 5.536 | ring | schematic | met at tt, ff_cold; ss_hot no figure |
| 1 band overlap | ring.overlap_pct | >= 10 % | 71.6 | 74.7 | ring | schematic | met at tt, ff_cold; ss_hot no figure |
| headroom (own row) | ring.headroom_pct | >= 4 % | 5.84 | 6.37 | ring | schematic | met at tt, ff_cold; ss_hot no figure |
| lock: start error | loop.start_err_deg | >= 45 deg | 84.9 | 86.4 | loop, run settle | schematic, ring and dividers behavioural (fitted) | met at tt, ff_cold |
| lock at tt | loop.wander_deg | <= 20 deg | 9.76 | 7.63 | loop, run settle | schematic, ring and dividers behavioural (fitted) | met |
| integral pull (own row) | loop.integral_pull_pct | >= 50 % | 100 | 100 | loop, run settle | schematic, ring and dividers behavioural (fitted) | met at tt, ff_cold |
| right harmonic | loop.count_err | -0.5 .. 0.5 | 0.0008 | 0.0014 | loop, run transistors (10 cycles) | schematic, every block | met at tt, ff_cold |
| correction sign | loop.correction_deg | > 0 | 8.95 | 16.19 | loop, run transistors | schematic, every block | printed (no row) |
| start code (own rows) | loop.start_dac_err_cells, start_cells_moved | +/-0.05 cell, 0 | 0.043, 0 | 0.025, 0 | loop, run transistors | schematic, every block | met at tt, ff_cold |
| 7 power | loop.power_mw | <= 70 mW | 52.01 (1.35 at 1.2 V, 50.67 at 2.5 V) | - | loop, run transistors | schematic, every block | met |
| 5 reference spur | loop.spur_dbc | <= -32 dBc | -54.52 | - | loop, run spur (3 cycles at 200 steps) | schematic, every block | met at tt; ss_hot no figure |
| pad swing (R12) | loop.pad_swing_mvppd | >= 250 mVppd (plan) | 300.0 | 279.1 | loop, run transistors | schematic, every block | printed (no row) |
| DAC step, settling, dither (own rows) | idac.step_err_cells, settle_ns, idac_dither.dither_err_cells | +/-0.1 cell, <= 20 ns, +/-0.1 cell | met | met | idac, idac_dither | schematic | met at all three corners |
| sample node | loop.sample_node_ff, leak_tau_ns | <= 90 fF, 3..5 ns (plan) | 81.0, 4.65 | 78.8, 3.88 | loop, run node | schematic | met at tt, ff_cold |
| neighbour harmonic (R11) | count_err on tests/cases/neighbour_harmonic.csv | reads 0.625, fails | 0.6258 | - | make unit | edges recorded from the behavioural loop | shown |
| 2 lock time, harmonic | model.lock_us, model.wrong_harmonic | <= 20 us, 0 | - | - | model | model | pending: model not built |
| 3 bandwidth, peaking | model.bw_*_mhz, peaking_db | 2..6 MHz, <= 2 dB | - | - | model | model | pending: model not built |
| 4 jitter | model.jitter_ps | <= 8 ps | - | - | model | model | pending: model not built |
| 6 duty | ringdrv.duty_pct | 48..52 % | - | - | ringdrv | schematic | pending: bench not built |
| agreement | agree.step_err_pct | <= 20 % | - | - | agree | model and schematic | pending: not built |
| logic and flow | logic.*, flow.* | see the lock | - | - | logic, flow | - | pending: not built |

The slow-hot corner gives no loop or ring figure: transients of the ring with its real loads stop
with "timestep too small" at 125 C (doc/notes/ring-ss-hot-stop.md).

The loop bench uses the specification's two-run form, because the whole transistor loop projects
to hours a corner (doc/notes/loop-run-time.md). Its runs are plain ngspice decks
(benches/loop/loop.sp and node.sp) in run folders of their own, which the script fills with three
small includes; each folder can be rerun by hand. In order:

1. `preset`: the band and a first code from the ring bench's deck by the logic's band rule, then
   the whole transistor deck (PDEN low, RCBYP high) at three codes around it, which gives the two
   codes around 3.2 GHz, the DAC's RC voltage at each, and the fit of the behavioural ring.
2. `node`: the sample node's capacitance and leak from an AC run.
3. `lockpoint`: the fitted loop with the integral path held, which gives the ring's phase at REF
   where the detector's output is zero.
4. Side by side: `settle` (ring and dividers behavioural, fitted; every other block on
   transistors; 0.5 MHz off and at least 45 degrees out of phase: start_err_deg, wander_deg,
   integral_pull_pct), `transistors` (every block on transistors, 10 cycles from 20 degrees off
   lock: count_err, the correction, power_mw, the pad swing and the start check) and, at tt and
   ss_hot, `spur` (every block on transistors, 3 cycles from lock at 200 steps a ring cycle, the
   spur over the last two: spur_dbc).

Every run starts from the start code held in the DAC's cells from the operating point, with the
RC node preset to the fractional code (doc/notes/loop-start-state.md). Every bench prints its CPU
time (cpu_min) at each corner, and .ci/run prints the sum.

Plots, from the same clean-clone run: doc/plots/tuning_tt.png (all 64 bands at tt, ring bench) and
doc/plots/lock_tt.png (ring phase at the reference edges, SP - SN and the DAC code, loop bench run
settle at tt).

## Commands

The project needs `signoff`, the project's tested sign-off command (installed on this machine;
`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failing item is on the pending list (signoff/pending), which CI prints.

Set up and run the main job (the transistor loop at the typical corner, its figures, and the lock
plot doc/plots/lock_tt.png); the loop takes about 50 minutes of wall time and 75 CPU-minutes:

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt -r requirements-plots.txt && make build && make loop

Pass the tests (signoff run, whole, on each configuration in signoff/; CI runs this through
.ci/run):

    make test

Other targets are listed below.

| target | what it runs |
|---|---|
| make ring | the ring bench at tt, and doc/plots/tuning_tt.png |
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
  loop.py (loop/), model.py with modelfit.py (model/), logic/ (reset test and cocotb bench),
  ringdrv/ (a deck with its post script). loopfig.py and ringfig.py hold the figures' reductions.
  cosim/ holds the logic's wrapper for ngspice's d_cosim, blocks/ the block design benches
  (`signoff sim benches/blocks/NAME.toml NAME`, crossings.toml for the corner crossings), and
  behavioural/ the stand-ins of the settling run.
- signoff/: tarcs.limits.toml (the locked rows, an equal copy of the specification's lock),
  tarcs.toml (the configuration), pending (what is not met or not built, with reasons).
- tests/: the pytest tests, cases/ (inputs the project writes), faults/ (the planted faults).
- doc/: ctrl.md (the sequencer), blocks.md, design_review.rst (the design review's findings, their
  fixes and their tests), notes/ (each design failure, its cause and fix), plots/ (the plots and
  the scripts that make them).
