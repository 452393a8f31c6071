*-------------------------------------------------------------------------------------------------
* idac.sp  63-cell current-steering DAC of the integral path
*-------------------------------------------------------------------------------------------------
* Each cell's PMOS source is always on, its gate on the bias line VPB, and a PMOS pair steers its
* 4 uA either onto the summing node X (T = 1) or to VSS (T = 0). T alone drives the pair: the X
* switch's gate sits at the static reference VR (about 0.27 V) and T swings the dump switch's gate
* about it, so the cell needs no complement. X's NMOS diode is mirrored to the output through an
* rppd/cap_cmim RC (pole near 0.7 MHz, bypassed by RCBYP = 1) and an sg13_hv cascode to CTRL.
* The gate-switched cell kicked VPB with every turn-on (doc/notes/idac-bias-kick.md); the cell with
* its own inverter cost two devices more (doc/notes/idac-cell-cost.md).

* ---- cell: 4 uA to X while T = 1, to VSS while T = 0
.subckt idac_cell VDD12 VSS VPB VR X T
* source: w*l = 16 um2 for about 0.5% of 4 uA (1 sigma); l = 4u for ro
xmcs S VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* X switch: its gate on VR, so S sits near VR + 0.49 V (0.77 V at ss_hot) while T = 1, which
* leaves the source 0.37 V of Vsd; w = 4u keeps that Vsg low
xmsx X VR S VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dump switch: T = 0 puts S at its Vsg (about 0.54 V), low enough that an off cell leaks under 1%
* of a cell into X at 125 C. w = 2.5u is less gate than the inverter and switch that T drove
* before. Both wells sit on VDD12: a well on S added its capacitance to every swing of S.
xmsd VSS T S VDD12 sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Cw_S  S  VSS 0.3f
* wire-load estimate: 3 um of Metal1 at 0.1 fF/um (source to the steering pair)
.ends idac_cell

* ---- shared part: reference, bias line, switch reference, summing diode, output mirror, RC, cascode
.subckt idac_core VDD12 VSS IB RCBYP CTRL VPB VR X
* reference: IB (20 uA) into 10 NMOS units, w=4u l=2u, 2 uA each
xmnb IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cell bias: 160 uA into 40 PMOS units of the cell's source drawing, so the cells copy 4 uA 1:1.
* A switching cell's S moves about 0.23 V, and its source's gate-drain capacitance kicks VPB (about
* 1 mV for 14 cells at ss_hot). At 20 uA VPB took over 60 ns to recover; at 160 uA the bypassed
* 14-cell step settles within 0.1 cell in 19 ns at ss_hot.
xmnp VPB IB  VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 m=80 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb VPB VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 m=40 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* No decoupling on VPB: the 63 source gates put about 10 pF on it, mostly to VDD12, and more C
* would only slow its recovery.

* switch reference VR: four source units (16 uA) into eight NMOS units at the reference's density,
* 0.27 to 0.28 V at every corner; the current is for speed, since the X switches' gate charge kicks
* VR and S follows it
xmpr VR VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnr VR VR  VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 pF (cap_cmim 26u x 26u) holds VR to about 7 mV when 14 cells turn on
xcr VR VSS cap_cmim w=26u l=26u

* summing mirror: M1 (diode at X) and M2, 8 x w=5u l=1u each, Vgs about 0.45 V at 252 uA; equal
* sizes for a 1:1 copy
xm1 X  X  VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 Z  G2 VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* RC: 105 k (rppd w=0.5u, 507.8 ohm/um + 140 ohm) and 1.5 pF (cap_cmim 32u x 32u at about
* 1.5 fF/um2) with M2's gate (0.4 pF): 1/(2 pi R C) near 0.7 MHz, inside 0.5 to 1 MHz with the kit's
* R and C spreads. The small C keeps the bypassed settling fast (X's diode drives C while RCBYP = 1);
* kT/C on G2 is 47 uV rms, 80 nA (0.02 cell) at the output.
xrf X G2 VSS rppd w=0.5u l=206.5u
xcf G2 VSS cap_cmim w=32u l=32u
* bypass: about 0.2 k with the gate at 1.2 V and the channel at 0.2 to 0.45 V
xsb X RCBYP G2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hv cascode to CTRL: 8 x w=5u minimum l, Vgs about 0.8 V at 252 uA. Its gate is fixed, so no
* unfiltered code step reaches the output through M2's drain (doc/notes/idac-copy.md).
xmc2 CTRL CG Z VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* cascode gate: a 1/8 replica at 16 uA (mid-scale in the full-size devices), CG about 1.1 V
xmpcg CG VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh3  CG CG  NR    VSS   sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn3  NR NR  VSS   VSS   sg13_lv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wire loads
Cw_X X VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um (summing bus along 63 cells)
Cw_VR VR VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um (switch reference bus along 63 cells)
Cw_VPB VPB VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um (cell bias bus)
Cw_CTRL CTRL VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (to the ring's CTRL node)
Cw_IB IB VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from bias)
Cw_RCBYP RCBYP VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
.ends idac_core

.subckt idac VDD12 VSS IB RCBYP CTRL T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
xcore VDD12 VSS IB RCBYP CTRL VPB VR X idac_core

* ---- 63 cells
xc0  VDD12 VSS VPB VR X T0  idac_cell
xc1  VDD12 VSS VPB VR X T1  idac_cell
xc2  VDD12 VSS VPB VR X T2  idac_cell
xc3  VDD12 VSS VPB VR X T3  idac_cell
xc4  VDD12 VSS VPB VR X T4  idac_cell
xc5  VDD12 VSS VPB VR X T5  idac_cell
xc6  VDD12 VSS VPB VR X T6  idac_cell
xc7  VDD12 VSS VPB VR X T7  idac_cell
xc8  VDD12 VSS VPB VR X T8  idac_cell
xc9  VDD12 VSS VPB VR X T9  idac_cell
xc10 VDD12 VSS VPB VR X T10 idac_cell
xc11 VDD12 VSS VPB VR X T11 idac_cell
xc12 VDD12 VSS VPB VR X T12 idac_cell
xc13 VDD12 VSS VPB VR X T13 idac_cell
xc14 VDD12 VSS VPB VR X T14 idac_cell
xc15 VDD12 VSS VPB VR X T15 idac_cell
xc16 VDD12 VSS VPB VR X T16 idac_cell
xc17 VDD12 VSS VPB VR X T17 idac_cell
xc18 VDD12 VSS VPB VR X T18 idac_cell
xc19 VDD12 VSS VPB VR X T19 idac_cell
xc20 VDD12 VSS VPB VR X T20 idac_cell
xc21 VDD12 VSS VPB VR X T21 idac_cell
xc22 VDD12 VSS VPB VR X T22 idac_cell
xc23 VDD12 VSS VPB VR X T23 idac_cell
xc24 VDD12 VSS VPB VR X T24 idac_cell
xc25 VDD12 VSS VPB VR X T25 idac_cell
xc26 VDD12 VSS VPB VR X T26 idac_cell
xc27 VDD12 VSS VPB VR X T27 idac_cell
xc28 VDD12 VSS VPB VR X T28 idac_cell
xc29 VDD12 VSS VPB VR X T29 idac_cell
xc30 VDD12 VSS VPB VR X T30 idac_cell
xc31 VDD12 VSS VPB VR X T31 idac_cell
xc32 VDD12 VSS VPB VR X T32 idac_cell
xc33 VDD12 VSS VPB VR X T33 idac_cell
xc34 VDD12 VSS VPB VR X T34 idac_cell
xc35 VDD12 VSS VPB VR X T35 idac_cell
xc36 VDD12 VSS VPB VR X T36 idac_cell
xc37 VDD12 VSS VPB VR X T37 idac_cell
xc38 VDD12 VSS VPB VR X T38 idac_cell
xc39 VDD12 VSS VPB VR X T39 idac_cell
xc40 VDD12 VSS VPB VR X T40 idac_cell
xc41 VDD12 VSS VPB VR X T41 idac_cell
xc42 VDD12 VSS VPB VR X T42 idac_cell
xc43 VDD12 VSS VPB VR X T43 idac_cell
xc44 VDD12 VSS VPB VR X T44 idac_cell
xc45 VDD12 VSS VPB VR X T45 idac_cell
xc46 VDD12 VSS VPB VR X T46 idac_cell
xc47 VDD12 VSS VPB VR X T47 idac_cell
xc48 VDD12 VSS VPB VR X T48 idac_cell
xc49 VDD12 VSS VPB VR X T49 idac_cell
xc50 VDD12 VSS VPB VR X T50 idac_cell
xc51 VDD12 VSS VPB VR X T51 idac_cell
xc52 VDD12 VSS VPB VR X T52 idac_cell
xc53 VDD12 VSS VPB VR X T53 idac_cell
xc54 VDD12 VSS VPB VR X T54 idac_cell
xc55 VDD12 VSS VPB VR X T55 idac_cell
xc56 VDD12 VSS VPB VR X T56 idac_cell
xc57 VDD12 VSS VPB VR X T57 idac_cell
xc58 VDD12 VSS VPB VR X T58 idac_cell
xc59 VDD12 VSS VPB VR X T59 idac_cell
xc60 VDD12 VSS VPB VR X T60 idac_cell
xc61 VDD12 VSS VPB VR X T61 idac_cell
xc62 VDD12 VSS VPB VR X T62 idac_cell
.ends idac
