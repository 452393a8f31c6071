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

RESULTS_TABLE

Each figure names its bench and corner and says where it comes from: `schematic` is the transistor
netlist with junction areas and estimated wire loads; nothing is drawn or extracted yet. `pending`
rows stand in signoff/pending with their reason.

## Commands

The project needs `signoff`, the project's tested sign-off command (installed on this machine;
`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failing item is on the pending list (signoff/pending), which CI prints.

Set up and run the main job (the transistor loop at the typical corner, its figures, and the lock
plot docs/plots/lock_tt.png):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt -r requirements-plots.txt && make build && make loop

Pass the tests (signoff run, whole, on each configuration in signoff/; CI runs this through
.ci/run):

    make test

Other targets: `make ring` (the ring bench at tt and docs/plots/tuning_tt.png), `make unit` (the
loop bench's post-processing on recorded cases), `make behavioural` (the loop with behavioural
blocks, a design aid only).

## Layout of the repository

- blocks/: one leaf block a file (blocks/NAME.sp), and blocks/tarcs.sp, the top level that
  instantiates them (not a listed cell). docs/blocks.md is the contract: ports, signs, currents.
- rtl/: the logic (ctrl_integral.sv: the integral path, the first module of ctrl).
- benches/: ring.py and loop.py (the rows' benches, command benches run by signoff), loopfig.py
  (their figures from edge times), cosim/ (the logic's wrapper for ngspice's d_cosim), blocks/ (block
  design benches, `signoff sim benches/blocks/NAME.toml NAME`), behavioural/ (stand-ins for the
  behavioural loop).
- signoff/: tarcs.limits.toml (the locked rows, an equal copy of the specification's lock),
  tarcs.toml (the configuration), pending (what is not met or not built, with reasons).
- tests/: cases/ (inputs the project writes), fixtures/ (inputs taken from elsewhere), faults/.
- docs/: review.md (the design review's findings and their tests), notes/ (each design failure, its
  cause and fix), plots/ (the plots and the scripts that make them).
