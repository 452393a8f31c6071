* ------------------------------------------------------------------------------------------------
* dcc.sp  duty loop from the pads onto the driver's buffer
* ------------------------------------------------------------------------------------------------
* The pads' mean difference, filtered by the sense rppd into the input pair's gates, is integrated on
* the first stage's high-impedance node OA against its mirror diode ND. The second pair compares OA
* with ND and sinks a correction current from the driver's buffer's loads (OP, ON = BOP, BON), so
* the buffer's output offset cancels the offsets of the ring, the buffer and the driver. The loop
* nulls the mean of PADP - PADN.
*
* Polarity: PADP high for longer -> SP above SN -> xm1 draws more -> OA falls -> xm6 (gate ND) takes
* more of the second tail -> OP falls -> PADP falls.
*
* Every device is sg13_hv: the inputs sit at the pads' common mode, about VDD25 - 0.15 V.
* First stage's offset between the two sides, one sigma, from the kit's mismatch: the input pair's
* 7 mV um / sqrt(320 um^2) gives 0.55 mV, the mirror's 4.5 mV um / sqrt(640 um^2) times gm(p) / gm(n)
* 0.2 mV, and the kit's 3 nm length spread (whatever the size) 0.2 mV on each pair, about 0.65 mV in
* all, a quarter of a point of duty at the pad. The second pair's offset is divided by the first
* stage's gain of 90.
* Supply from VDD25: 170 uA first stage, 235 uA second stage, sunk from the buffer's loads (tt).
* Loop: 1.2 mS second-stage gm on 400 ohm, first-stage gm 0.95 mS into OA; the start-up kick has
* settled within 10 ns (benches/ringdrv).

.subckt dcc VDD25 VSS PADP PADN OP ON

* ---- sense filter: pad to gate, no DC current ------------------------------------------------
xrsp PADP SP VSS rppd w=1u l=4.7u                            $ 1.3 kohm into xm1's 0.8 pF gate: 150 MHz pole; 2% of the pad's 25 ohm at 3.2 GHz
xrsn PADN SN VSS rppd w=1u l=4.7u                            $ as xrsp

* ---- first stage: input pair, mirror load, integrating node OA ------------------------------
xm1 OA SP S1 VSS sg13_hv_nmos w=160u l=2u ng=1 as=54.4p ad=54.4p ps=320.68u pd=320.68u   $ 320 um^2 for 0.39 mV; W/L 80 for gm/I 11 at 86 uA, so the mirror's and the lengths' spread divide by gm(n); gain 90
xm2 ND SN S1 VSS sg13_hv_nmos w=160u l=2u ng=1 as=54.4p ad=54.4p ps=320.68u pd=320.68u   $ as xm1
xm3 ND ND VDD25 VDD25 sg13_hv_pmos w=320u l=2u ng=1 as=108.8p ad=108.8p ps=640.68u pd=640.68u $ mirror diode: W/L 160 for |Vgs| 0.83 V, so xm2's VDS is 0.2 V above its knee at every corner; 640 um^2 and l=2u: 0.18 mV and 0.15% length spread a device
xm4 OA ND VDD25 VDD25 sg13_hv_pmos w=320u l=2u ng=1 as=108.8p ad=108.8p ps=640.68u pd=640.68u $ as xm3
xrt1 S1 VSS VSS rppd w=0.5u l=14.5u                          $ 7.5 kohm: 170 uA from S1 at 1.29 V; follows the pads' common mode, which only scales the loop's gain

* ---- second stage: correction current into the buffer's loads ------------------------------
xm5 ON OA S2 VSS sg13_hv_nmos w=60u l=0.45u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u  $ gm 1.6 mS at 117 uA; its 1.4 mV offset a device falls to 0.02 mV behind the first stage's gain
xm6 OP ND S2 VSS sg13_hv_nmos w=60u l=0.45u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ as xm5
xrt2 S2 VSS VSS rppd w=0.5u l=6.5u                           $ 3.4 kohm: 235 uA at 0.79 V, +/-94 mV at the buffer's 400 ohm loads (+/-7 points); lowers their common mode 47 mV

* ---- wire loads -------------------------------------------------------------------------------
Cw_PADP PADP VSS 5f                                          $ wire-load estimate: 50 um of Metal2 at 0.1 fF/um from the pad
Cw_PADN PADN VSS 5f                                          $ wire-load estimate: 50 um
Cw_OP   OP   VSS 8f                                          $ wire-load estimate: 80 um of Metal2 to the buffer's load
Cw_ON   ON   VSS 8f                                          $ wire-load estimate: 80 um
.ends dcc
