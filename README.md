# Tarcs

Tarcs is transistor-level clocking IP on open process kits. This macro is the clock multiplier for
the transmit side of a die-to-die link on IHP SG13G2: it multiplies a 100 MHz reference to a
forwarded clock of 1.6 to 3.2 GHz in 400 MHz steps (N = 16 to 32), for lanes of 3.2 to 6.4 Gb/s at
double data rate. Its phase detector is a complementary charge-sampling detector with a defined
leak, sampling an HBT CML ring oscillator directly at each reference edge; the loop is hybrid, with
an analog proportional path (a MOS transconductor into the ring's control node) and a bang-bang
digital integral path (comparator, 20-bit accumulator, first-order sigma-delta, 63-cell thermometer
current DAC). Every analog block is a hand-written SPICE subcircuit on the kit's devices; the logic
is synthesisable SystemVerilog.

## Block diagram

```
REFIN ─50Ω─► refrx ─REF─► pulse ─SMP/SMPB (window)─► ccspd ─SP/SN─┬─► gmprop ─IPROP─┐
                            ├─STB ─────────────────────► cmp ◄─────┘                   │
                            └─MID, LATE (to ctrl)        │ DEC                          ▼
             ┌──────── ctrl (SystemVerilog) ◄────────────┘                 CTRL (2.5 V) ► ring ─► cmlbuf ► drv ─► PADP/PADN
             │  B[4:0] ► lshv ► bandcap (every ring stage)                  ▲             │  ─► ccspd (AC-coupled taps)
             │  T[62:0], RCBYP ► idac ─IINT─────────────────────────────────┘             └─► cmlbuf ► div2 ► div2 ► cml2cmos ► div48 ─DIV─► ctrl
             │  TRIM[3:0] ► gmprop,  SEL[2:0] ► div48 and pulse,  PDEN ► ccspd
bias ─► every block's reference current, and VCM for the detector
```

## Results

Figures from the project's own benches (signoff sim, and signoff run signoff/tarcs.toml in a clean clone through .ci/run, 2026-12-20), all on the schematic. Ring figures: the ring bench in that clean-clone run (ss_hot: 0.973 to 3.651 GHz, overlap 50.1%; ff_cold passed its time limit there). Loop figures: the loop bench at tt in the same run.

| row | figure | limit | value | bench and run | corner | from | status |
|---|---|---|---|---|---|---|---|
| 1 range, low end | ring.f_low_ghz | <= 1.6 GHz | 1.137 GHz | ring | tt | schematic | met at tt and ss_hot; ff_cold gave no figure (time limit): pending |
| 1 range, high end | ring.f_high_ghz | >= 3.2 GHz | 4.475 GHz | ring | tt | schematic | met at tt and ss_hot; ff_cold gave no figure (time limit): pending |
| 1 band overlap | ring.overlap_pct | >= 10 % | 50.4 % | ring | tt | schematic | met at tt and ss_hot; ff_cold gave no figure (time limit): pending |
| band steps (S1) | ring.step_fast_pct / span_fast_pct | step well inside the span | 5.76 % / 11.71 % | ring | tt | schematic | open (model bench) |
| lock: start error | loop.start_err_deg | >= 45 deg | 148 deg | loop, run settle | tt | schematic (ring and dividers behavioural, fitted) | not meaningful: no lock (pending) |
| lock at tt | loop.wander_deg | <= 20 deg | 1231 deg | loop, run settle | tt | schematic (ring and dividers behavioural, fitted) | not met (pending) |
| right harmonic | loop.count_err | -0.5 .. 0.5 | -0.2506 (9 cycles; ring at 3.105 GHz, not locked) | loop, run transistors | tt | schematic, every block | inside the limit at tt; not in lock; pending |
| correction sign | loop.correction_deg | > 0 | 365.5 (the ring slipped: no correction shown) | loop, run transistors | tt | schematic, every block | printed (no row) |
| 5 reference spur | loop.spur_dbc | <= -32 dBc | -47.15 (not locked; 8 cycles) | loop, run transistors (50 steps a cycle) | tt | schematic, every block | pending |
| 7 power | loop.power_mw | <= 70 mW | 51.75 (1.11 at 1.2 V, 50.64 at 2.5 V) | loop, run transistors | tt | schematic, every block | met |
| pad swing (R12) | loop.pad_swing_mvppd | >= 250 mVppd (plan) | 303.4 | loop, run transistors | tt | schematic, every block | printed (no row) |
| sample node (R9) | loop.sample_node_ff, leak_tau_ns | <= 65 fF, 3..5 ns (plan) | 87.7 fF, 4.71 ns | loop, run node | tt | schematic | node over the plan's budget; pending |
| run time (R8) | loop.projected_run_min | <= 30 min a corner | 442 min whole (projected); 31.7 + 25.4 min two-run | loop, slice | tt | schematic | two-run form used |
| neighbour harmonic (R11) | count_err on tests/cases/neighbour_harmonic.csv | reads 0.625, fails | 0.6258 | make unit | tt | edges recorded from the behavioural loop | shown |
| 2 lock time, harmonic | model.lock_us, model.wrong_harmonic | <= 20 us, 0 | - | model | all | model | pending: model not built |
| 3 bandwidth, peaking | model.bw_*_mhz, peaking_db | 2..6 MHz, <= 2 dB | - | model | all | model | pending: model not built |
| 4 jitter | model.jitter_ps | <= 8 ps | - | model | worst | model | pending: model not built |
| 6 duty | ringdrv.duty_pct | 48..52 % | - | ringdrv | all | schematic | pending: bench not built |
| agreement | agree.step_err_pct | <= 20 % | - | agree | all | model and schematic | pending: not built |
| logic and flow | logic.*, flow.* | see the lock | - | logic, flow | - | - | pending: not built |

Each figure names its bench, its run and its corner, and says where it comes from: `schematic` is
the transistor netlist with junction areas and estimated wire loads; nothing is drawn or extracted
yet, and there is no model yet. Rows not met stand in signoff/pending with their reason.

The loop bench uses the specification's two-run form at every corner, because the whole transistor
loop projects to hours a corner (design-review R8; doc/notes/loop-run-time.md): run `settle` (the
ring and the dividers behavioural, the ring fitted to the transistor ring at that corner, every
other block on transistors) gives start_err_deg and wander_deg; run `transistors` (every block on
transistors, started in lock, ten reference cycles) gives count_err, correction_deg, spur_dbc,
power_mw and the pad swing.

Plots (from the clean-clone run of signoff/tarcs.toml, 2026-12-20): doc/plots/tuning_tt.png (all 32 bands at tt, ring
bench) and doc/plots/lock_tt.png (ring phase at the reference edges, SP - SN and the DAC code, loop
bench run settle at tt). The lock plot shows the loop NOT locking: the phase slips about 70 degrees a
reference cycle (doc/notes/loop-settle-slip.md).

## Commands

The project needs `signoff`, the project's tested sign-off command (installed on this machine;
`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failing item is on the pending list (signoff/pending), which CI prints.

Set up and run the main job (the transistor loop at the typical corner, its figures, and the lock
plot doc/plots/lock_tt.png):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt -r requirements-plots.txt && make build && make loop

Pass the tests (signoff run, whole, on each configuration in signoff/; CI runs this through
.ci/run):

    make test

Other targets: `make ring` (the ring bench at tt and doc/plots/tuning_tt.png), `make unit` (pytest
tests of the benches' measurements, with the recorded harmonic cases), `make behavioural` (the loop with behavioural
blocks, a design aid only).

## Layout of the repository

- blocks/: one leaf block a file (blocks/NAME.sp), and blocks/tarcs.sp, the top level that
  instantiates them (not a listed cell). doc/blocks.md is the contract: ports, signs, currents.
- rtl/: the logic (ctrl_integral.sv: the integral path, the first module of ctrl).
- benches/: ring.py and loop.py (the rows' benches, command benches run by signoff), loopfig.py
  (their figures from edge times), cosim/ (the logic's wrapper for ngspice's d_cosim), blocks/ (block
  design benches, `signoff sim benches/blocks/NAME.toml NAME`), behavioural/ (stand-ins for the
  behavioural loop).
- signoff/: tarcs.limits.toml (the locked rows, an equal copy of the specification's lock),
  tarcs.toml (the configuration), pending (what is not met or not built, with reasons).
- tests/: cases/ (inputs the project writes), fixtures/ (inputs taken from elsewhere), faults/.
- doc/: design_review.rst (the design review's findings, their fixes and their tests), notes/ (each design failure, its
  cause and fix), plots/ (the plots and the scripts that make them).
