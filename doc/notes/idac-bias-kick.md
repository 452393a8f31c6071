# idac: gate-switched cells kicked their shared bias line

## 1. What failed

The gate-switched cell (three MOS: the logic's inverter, its pull-down ending on the bias line VPB,
and the 4 uA PMOS source whose gate it drove) moved the DAC's output whenever cells switched. On
bias and idac alone at tt with the RC in, 14 cells switched off for 4.5 ns and back on lifted VPB
from 0.526 to 0.616 V, and the output fell from 129.2 to 114.7 uA (23 MHz at 3.2 GHz), recovering
over about 500 ns. In the loop, the sigma-delta's turn-ons walked the output from 129.2 to 125.0 uA
in 330 ns, beyond what the proportional path holds, and a steady dither of one cell moved the mean
output by about 2.6 cells. The loop did not lock.

The same cell on the present bench (idac_tb, tt, 2026-12-20, schematic), RC bypassed, gives the
figures below. The run stops at 300 ns, so the settling time is only a lower bound.

| figure | gate-switched cell |
|---|---|
| step_err_glitch_byp_cells (250 to 300 ns) | -0.234 |
| step_err_hold_byp_cells (250 to 300 ns) | -0.218 |
| settle_ns | 280 (still outside 0.1 cell at the end) |

## 2. Cause

At each turn-on the driver pulled its source's gate (4u x 4u, about 130 fF) from VDD12 down onto
VPB, which put about 80 fC into the bias line. Only the 20 uA diode restores VPB, so recovery took
about 100 ns for each kick. While VPB stays high, every cell that is on gives less current. The 2 pF
of decoupling on VPB cut the size of each kick, but it could not remove the charge.

## 3. Fix

Each cell now steers current, and its source is never switched. The PMOS source (4u x 4u) sits with
its gate on VPB, and two NMOS switches (1u x 0.13u) steer its 4 uA onto X while T = 1 or onto a dump
node DUMP while T = 0. T drives the X switch and the cell's kit inverter. The inverter stands for
the logic's output driver, and its output TB drives the dump switch. VPB now carries only static
gates (63 of them, about 10 pF, mostly to VDD12), so the VPB capacitor was removed. DUMP is an NMOS
diode of the same drawing as X's, so the two nodes sit within tens of mV at mid-code. A cell's
common node S then barely moves when the cell switches, and an off cell's X switch has little
drain-source voltage to leak through. The cell has 5 MOS, which gives 315 for the 63 cells where
the gate-switched cell had 189.

Two sizes were set by the corners:

- The steering switches started at w = 0.5u. At ss_hot with every cell on, X sits at 0.5 V and the
  switch has only 0.65 V of gate drive, so S rose to 0.80 V and the sources left saturation. The
  full scale was 254 uA where the gate-switched cell gave 259 uA. With w = 1u the drop is 53 mV and
  the full scale is back to 259 uA.
- With the RC bypassed, X's diode has to drive the RC's capacitor. At 3 pF the bypassed 14-cell step
  settled in 24.6 ns at ss_hot. The capacitor is now 1.5 pF (cap_cmim 32u x 32u) and the rppd is
  105 k (w = 0.5u, l = 206.5u), which keeps the pole at 0.6 to 0.9 MHz. The settling time at ss_hot
  is now 15.2 ns. kT/C on M2's gate rises to about 47 uV rms, which is 80 nA (0.02 cell) at the
  output.

The dump path draws every cell's current all the time: idac takes 322 uA from VDD12 at tt at any
code, where the gate-switched cell took 166 uA at code 29.

## 4. Figures of the steering cell

The figures below come from idac_tb and idac_dither_tb (benches/blocks/idac.toml, 2026-12-20,
schematic). IB comes from the bias block and every T input has a 50 ps edge behind 1 kohm. CTRL is
loaded by the ring's npn level shift and its 2 kohm Rc. A cell is 4 uA.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| step_err_cells, worst of four (glitch and held step, RC bypassed and in) | +/-0.1 | -0.0011 | 0.0019 | -0.0021 |
| settle_ns, RC bypassed, to 0.1 cell | 20 | 10.2 | 15.2 | 7.5 |
| dither_err_cells, worst of F = 0.5 and 0.25, RC in | +/-0.1 | -0.0092 | -0.0065 | -0.0108 |
| rc_pole_mhz | 0.5 to 1 | 0.72 | 0.60 | 0.88 |
| i_code0_ua | | 0.02 | 0.19 | 0.00 |
| i_code15_ua | | 70.0 | 77.0 | 71.5 |
| i_code29_ua | | 129.2 | 141.5 | 131.7 |
| i_code32_ua | | 141.7 | 154.6 | 144.4 |
| i_code63_ua | | 267.2 | 259.1 | 272.3 |
| cell_step_29_ua | | 4.16 | 4.42 | 4.23 |
| idd12_code29_ua (idac alone) | | 322 | 364 | 324 |
| cpu_min, idac_tb | | 0.97 | 0.88 | 0.75 |
| cpu_min, idac_dither_tb | | 2.83 | 3.09 | 3.00 |

The dither bench groups the 29 cells held on and the 33 held off into one instance each (m = 29 and
m = 33) and switches cell 29 alone. With no mismatch this simulates exactly as the separate cells
do, and it runs 1000 reference cycles in about 3 CPU-minutes.

The bow in the static points (70.0 uA at code 15, 267 uA at full scale, INL 1.5 LSB at tt and
5.7 LSB at ss_hot) is the output mirror's copy error, which is described in idac-copy.md. The
gate-switched cell gives the same bow on this bench.

## 5. Later

The five-device cell gave way to a three-device cell whose PMOS pair is steered by T alone against
a static reference, with a faster VPB line in place of a quiet S (doc/notes/idac-cell-cost.md).
