# div48: 77 devices, with the synchroniser removed and SEL taken into the feedback gate

## 1. What failed

div48 cost too much in the loop deck. It held 137 PSP devices once flattened, at about 13 us a
device and Newton iteration, for a block that counts to eight. Six synchroniser flops on the
decoded SEL made up 60 of those devices and 7.2u of the clocked gate width on D4.

## 2. Fix

One attempt was made, and it was kept, because every code divides right and DIV's delay and
edges and D4's load and duty stay within 0.4% of the old design's at every corner. The
synchroniser is gone, and the three enables are no longer decoded. The feedback gate takes SEL
itself, with a complement of SEL0 and of SEL2:

    x = not(not s2 q1 (not s0 + q2) + q3 ((s1 + s2) not q0 + s2 q2))

Each code reduces it to its own feedback, as the table below gives. A cycle model over the 16
states of the register shows one cycle of exactly N states with one 0 -> 1 step of x for every
code, which every other state joins within five D4 cycles. A switch-level check of the 20 devices
over all 128 inputs gives x = not F with exactly one of the two networks conducting.

| SEL | N | feedback x |
|---|---|---|
| 0 | 4 | not q1 |
| 1 | 5 | not(q1 q2) |
| 2 | 6 | not(q1 + not q0 q3) |
| 3 | 7 | not(q1 q2 + not q0 q3) |
| 4 to 7 | 8 | not(q3 (not q0 + q2)) |

SEL is not synchronised, because the logic changes it only with a restart (a SEL write), which
starts the band search again. An undecided sample of x in xf0 at a change still passes xfd before
it reaches DIV, the depth of a two-flop synchroniser. The output flop, its two inverters and the
way DIV is taken are unchanged.

Removing the synchroniser took 7.2u of clocked gate width off D4, about a third of its load. The
counter flops' clocked devices were widened by 1.8u each (1u, 0.6u, 1.2u and 1.2u in place of 0.6u,
0.4u, 0.6u and 0.6u), so that D4's load, and with it cml2cmos's edges and duty, stay as before.
The output flop was left at its old size, so DIV's delay and edges are unchanged.

The table below compares the device counts, counted as PSP instances in the flattened netlist.

| part | before | after |
|---|---|---|
| counter flops | 36 | 36 |
| synchroniser flops | 60 | 0 |
| SEL decode or complements | 8 | 4 |
| feedback gate and q2 inverter | 18 | 22 |
| output flop and inverters | 15 | 15 |
| div48 in all | 137 | 77 |

## 3. Results

The figures below come from the divider bench (`signoff sim benches/blocks/div.toml div`, schematic,
2026-12-23) at each corner, on the old div48 and on this one. The bench now also gives DIV's delay
from the D4 rising edge before it, DIV's 10-90% edges and D4's load (the charge into div48's D4 pin
while it rises, per cycle, over VDD12), and its code run includes the codes 5 and 6. The old div48
was measured before the codes were added, and its n_sel5 and n_sel6 come from one later run at tt (a
dash where they were not run).

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| n_sel0 to n_sel4 | 4 to 8 | 4 to 8 | 4 to 8 | 4 to 8 | 4 to 8 | 4 to 8 |
| n_sel5, n_sel6, n_sel7 | 8, 8, 8 | 8, 8, 8 | -, -, 8 | 8, 8, 8 | -, -, 8 | 8, 8, 8 |
| n_chain (3.2 GHz) | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |
| n_slow (0.4 GHz D4) | 8 | 8 | 8 | 8 | 8 | 8 |
| div_low_max_mv (0.4 GHz D4) | 0.17 | 0.18 | 0.13 | 0.13 | 0.21 | 0.22 |
| div_delay_ps | 185.6 | 185.7 | 261.4 | 261.7 | 134.8 | 134.8 |
| div_rise_ps | 67.8 | 67.8 | 95.3 | 95.2 | 48.1 | 48.1 |
| div_fall_ps | 63.6 | 63.6 | 92.3 | 92.3 | 47.3 | 47.3 |
| c_d4_ff | 32.98 | 32.89 | 31.68 | 31.62 | 34.65 | 34.66 |
| duty_d4_pct | 53.74 | 53.80 | 57.06 | 57.14 | 51.61 | 51.80 |
| i_cml2cmos_12_ma | 0.289 | 0.289 | 0.273 | 0.273 | 0.310 | 0.310 |
| i_div48_ma (800 MHz D4) | 0.041 | 0.033 | 0.038 | 0.030 | 0.045 | 0.035 |
| bench CPU time | 3.3 min | 2.1 min | 3.6 min | 2.3 min | 3.8 min | 2.5 min |

The bench CPU times after the change include the longer code run.

## 4. Operating point

The .ic that a deck needs for a deterministic start now covers fewer nodes: o0 to o3 and dq low,
and the stage-2 nodes of xf0 to xf3 and xfd high. The nodes e1a, e1, e2a, e2, e3a and e3 and the
flops xfs1a to xfs3b no longer exist.
