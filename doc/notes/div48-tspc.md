# div48: TSPC flops and a shift-register counter in place of static flops

## 1. What failed

div48 cost too much simulation time. It held 302 PSP devices, about a quarter of the whole
transistor deck, and the kit's PSP MOS costs about 12 us a device and Newton iteration. Ten static
master-slave flip-flops of 22 devices made up 220 of them (three counter bits, the load flag and
a two-flop synchroniser for each of the three decoded SEL bits), and the load multiplexers, the
down-count logic and the SEL decode made up the other 82.

## 2. Fix

Every flop is now a true single-phase-clock (TSPC) flop of nine devices, or eleven to thirteen
where a NOR2 or AOI21 is folded into its first stage. The counter is no longer a loadable down
counter. It is a four-bit shift register whose new bit is one complex gate of the register's
outputs and three enables:

    x = not(e1 q1 + e3 q3 + q2 (e2 + e3 not q0))

The enables select a feedback for each modulus, as the table below gives. Each choice has exactly
one cycle, of N states, with one 0 -> 1 step of x, and a fifth flop samples q0 and not q1, so DIV
is high for one D4 cycle in N. A cycle model over all 32 states of the five flops, every code and
every change of code shows DIV periodic within three D4 cycles of valid enables, and the
synchroniser adds two.

| SEL | N | enables | feedback x |
|---|---|---|---|
| 0 | 4 | e1 | not q1 |
| 1 | 5 | e1, e2 | not(q1 + q2) |
| 2 | 6 | e1, e2, e3 | not(q1 + q2 + q3) |
| 3 | 7 | e2, e3 | not(q2 + q3) |
| 4 to 7 | 8 | e3 | not(q3 + q2 not q0) |

The plain 4-bit Johnson feedback (not q3) would give N = 8 but has a second, disjoint cycle of
eight states. The q2 not q0 term removes it.

A TSPC flop's output dips at a rising edge when it stays high, because stage 2 precharged high
and stage 3's clocked NMOS turns on before Y falls. The dip reaches 0.54 V below the rail on the
register's outputs (scratch deck below, ss_hot, 0.4 GHz). It falls while D4 is high, when every
first stage it feeds is cut from its pull-up, so no flop samples it. DIV is taken from the flop
whose output is high for one cycle only, and through two inverters, so the dip never reaches the
logic. The inputs of the synchroniser's first flops come from static decode of SEL, so the
synchroniser still sees every bit of a code change through two flops.

The table below compares the device counts, counted as PSP instances in the flattened netlist.

| part | static flops | TSPC |
|---|---|---|
| flops | 220 (ten of 22) | 107 (eleven of 9 to 13) |
| counter logic, load and decode | 80 | 26 |
| output buffer | 2 | 4 |
| div48 in all | 302 | 137 |
| the tarcs hierarchy (blocks/tarcs.sp), MOS in all | 1342 | 1177 |

## 3. Results

The figures below come from the divider bench (`signoff sim benches/blocks/div.toml div`,
schematic, 2026-12-21) on the static design and on this one. Run 5 is new with this design: xt at
0.4 GHz, the slowest D4 (ring 1.6 GHz), codes 4, 5 and 7. There every dynamic node holds for
1.25 ns, half a D4 period.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| n_sel0 to n_sel4, n_sel7 | 4 to 8, 8 | 4 to 8, 8 | 4 to 8, 8 | 4 to 8, 8 | 4 to 8, 8 | 4 to 8, 8 |
| n_chain (3.2 GHz) | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |
| f_div2a_max_ghz | 8 | 8 | 8 | 8 | 8 | 8 |
| n_slow (run 5) | | 8 | | 8 | | 8 |
| div_low_max_mv (run 5) | | 0.17 | | 0.13 | | 0.21 |
| duty_d4_pct | 53.52 | 53.74 | 56.74 | 57.06 | 51.52 | 51.61 |
| i_div48_ma (800 MHz D4) | 0.176 | 0.041 | 0.164 | 0.038 | 0.191 | 0.045 |
| bench CPU time | 12.4 min | 7.7 min | not timed | 6.3 min | not timed | 8.6 min |

A scratch deck (div48 alone, the bench's two-inverter clock driver, SEL through 1 kohm, 10 fF on
DIV, 24 D4 cycles at each of the codes 0, 1, 2, 3, 4 and 7, 2026-12-21, schematic) gave the
following. Every code divides right at 1.3 GHz at tt, ss_hot and ff_cold (1.35 GHz), and at
1.7 GHz at ss_hot. At 0.4 GHz at ss_hot the flop outputs droop by at most 15 mV over a held half
period. DIV rises 181 ps after D4 at tt (255 ps at ss_hot, 131 ps at ff_cold), one clock-to-Q
plus two inverters.

## 4. Operating point

With D4 held at a rail the flops' internal nodes at DC rest only on leakage. With D4 high, gmin
stepping fails in div48 alone at every corner and ngspice finishes by source stepping. In the
divider bench's ac run, whose operating point has no .ic, it finishes by its transient operating
point at tt and ss_hot (gmin stepping succeeds there at ff_cold). A deck must therefore set .ic
on the flops (output nets low, stage-2 nodes high) as div_tb.sp does, or have an operating point
that survives the fallback. The whole deck's operating point did not: the loop bench's op run at
ss_hot failed gmin stepping, true gmin stepping, source stepping and the transient operating point
(loop bench, ss_hot, 2026-12-21, schematic). The loop and agree benches' whole-deck runs and the
model bench's start-up deck now set those .ic (benches/loop.py, DIV48_LOW and DIV48_HIGH), and
the op run then converged by gmin stepping in 34 CPU-s; the clean-clone run of commit 2939f51 ran
every whole-deck run at every corner with them.

The SEL synchroniser has since been dropped and div48 holds 77 devices (doc/notes/div48-device-count.md).
