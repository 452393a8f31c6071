# idac: five devices a cell cost the loop deck a third of its PSP evaluations

## 1. What failed

The whole transistor loop deck costs about 11 CPU-s a simulated ns, where the CI budget needs about
4.5, and the kit's PSP MOS costs about 13 us a device and Newton iteration. The steering cell of
doc/notes/idac-bias-kick.md had five PSP devices: the logic's inverter (making TB from T), the
always-on source and two NMOS steering switches. With the core, idac held 326 of the deck's roughly
680 PSP devices.

## 2. Fix

The cell is now the source and a PMOS steering pair, and the inverter is gone. The X switch's gate
sits at a static reference VR, and T drives the dump switch's gate directly, so the pair steers on
T alone and idac's ports are unchanged. While T = 1 the dump switch is off and the cell's 4 uA
flows through the X switch, whose source S settles at VR plus its Vsg. While T = 0 the dump switch
pulls S down to its own Vsg above VSS, and the X switch is left about 0.2 V short of conducting.
The dump side now ends on VSS, so the dump diode of the earlier core is gone.

The core gains a reference for VR: four source units (16 uA) into eight NMOS units at the
reference's density, about 0.27 V at every corner, with 1 pF of cap_cmim. VR sets S at about
0.77 V at ss_hot while T = 1, which leaves the source about 0.37 V of Vsd at 1.14 V. A lower VR
gives the source more headroom, and a higher VR lets less current leak into X from the off cells.

Because a single-ended drive has no complement, S must move by about the steering margin (0.23 V)
whenever a cell switches. That swing reaches VPB through each source's gate-drain capacitance, so
D4 (the cell's switching leaves the shared bias alone) is now held by the speed of the bias line
rather than by a quiet S. The VPB diode runs at 160 uA (40 source units, fed by 80 NMOS units from
IB) where it ran at 20 uA, and VR's reference runs at 16 uA for the same reason. This raises
idac's VDD12 current from 322 to 500 uA at tt, 0.2 mW of the 70 mW power row.

The table below gives the device count of one idac instance, in which m= is one device.

| device | five-device cell | three-device cell |
|---|---|---|
| PSP in the 63 cells | 315 | 189 |
| PSP in the core | 11 | 12 |
| PSP in all | 326 | 201 |
| r3_cmc (rppd) | 1 | 1 |
| cap_cmim | 1 | 2 |

At 13 us a device and iteration, the 125 fewer PSP devices save about 1.6 ms of each Newton
iteration of the loop deck, about 13% of the 12.6 ms of device loading that
doc/notes/loop-run-time.md measured. The loop deck's slice before and after is not run here.

## 3. Attempts

1. Both switches' wells on S, VR at 0.31 V, the VPB diode at 20 uA (idac bench, tt, 2026-12-21,
   schematic). The held 14-cell step settled in 35.4 ns against 20. Each cell's S rose about
   0.3 V when it turned on, 14 cells kicked VPB by 0.8 mV, and VPB took more than 60 ns to recover
   through its 20 uA diode, so the on cells gave about 0.15 cell too little for that time. VR,
   also kicked by the X switches' gate charge, recovered over about 40 ns through its 4 uA diode.
2. The VPB diode at 160 uA and VR's at 16 uA (idac and idac_dither benches, every corner,
   2026-12-21, schematic). Every row was met, but settle_ns was 19.5 at ss_hot and dither_err_cells
   was -0.040 at tt, -0.043 at ss_hot and -0.036 at ff_cold. The dither error is charge that each
   on-off pair stores on S and then releases into the dump rather than into X (S's capacitance,
   with the wells on S, times its 0.3 V swing). It scales with the switching rate, so it is worst
   at F = 0.5.
3. Both wells on VDD12 and VR at 0.27 V (kept). The body effect raises the dump switch's Vsg, which
   brings S's swing at ss_hot from 0.31 to 0.23 V, and S no longer carries the wells' capacitance. The dither
   error fell to about 0.01 cell, and the X switch's higher threshold keeps the leak at about
   the same level with VR 40 mV lower. A narrower dump switch (w = 1.5u) and the VPB diode at
   320 uA were also tried at ss_hot. The first changed nothing, and the second gained 1.1 ns of
   settling for another 160 uA, so neither was kept.

## 4. Figures

The figures below come from the idac and idac_dither benches of signoff/tarcs.toml (signoff sim,
2026-12-21, schematic). IB comes from the bias block, every T input has a 50 ps edge behind 1 kohm,
and CTRL carries the ring's npn level shift and its 2 kohm Rc. A cell is 4 uA. The five-device
column is the committed five-device cell on the same benches at tt on the same day.

| figure | limit | tt | ss_hot | ff_cold | five-device cell, tt |
|---|---|---|---|---|---|
| step_err_cells | +/-0.1 | -0.0009 | -0.00075 | -0.0019 | -0.0011 |
| settle_ns, RC bypassed | 20 | 12.4 | 19.0 | 9.3 | 10.2 |
| dither_err_cells | +/-0.1 | -0.0088 | -0.0119 | -0.0067 | -0.0092 |
| rc_pole_mhz | 0.5 to 1 | 0.72 | 0.60 | 0.87 | 0.72 |
| i_code0_ua | | 0.42 | 2.27 | 0.14 | 0.02 |
| i_code29_ua | | 128.0 | 139.0 | 130.6 | 129.2 |
| i_code63_ua | | 264.8 | 255.8 | 270.2 | 267.2 |
| full_scale_ua | | 264.4 | 253.6 | 270.0 | 267.2 |
| cell_step_29_ua | | 4.12 | 4.32 | 4.19 | 4.16 |
| dnl_worst_lsb | | 0.36 | 0.48 | 0.36 | 0.40 |
| inl_worst_lsb | | 1.48 | 5.30 | 1.54 | 1.55 |
| idd12_code29_ua (idac alone) | | 499 | 565 | 498 | 322 |

The cell current and full scale fall by 1 to 2%, because S now sits higher than it did under the
NMOS switches (about 0.77 V at ss_hot, where X at full scale sat at 0.5 V). The code-0 output is
the off cells' leakage into X, about 36 nA a cell at ss_hot (0.8% of a cell). It is static, so it
moves the bottom of the range by half a cell at ss_hot and does not reach the step or dither rows.

The T input's load, as the logic sees it through 1 kohm at 100 MHz (one cell, device capacitance
without wiring, study deck, 2026-12-21), is 1.6 fF with T low and 2.4 fF with T high at tt, where
the five-device cell's inverter and X switch gave 4.0 and 4.5 fF. It is 1.6 / 2.3 fF at ss_hot and
1.7 / 2.4 fF at ff_cold.

The table below gives the block benches' CPU time in CPU-minutes at tt. Each pair of decks ran
standalone, one after the other, on the shared machine while other benches ran (2026-12-21), so
the figures compare only within a row.

| deck | five-device cell | three-device cell |
|---|---|---|
| idac_tb.sp | 2.02 | 1.39 |
| idac_dither_tb.sp | 5.52 | 5.66 |

The dither deck groups the held cells into two instances, so its cells hold 15 devices before and 9
after, beside the bias block and idac's core. It gains nothing from the cut.

Not run: the loop deck, the ring bench and the model bench with the new cell, and the crossings of
benches/blocks/crossings.toml.
