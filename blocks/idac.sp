* idac: 63-cell thermometer current DAC of Tarcs' integral path.
* Sinks Iout = n x 4 uA from CTRL (n = number of T inputs high, 0 to 252 uA) through an sg13_hv cascode.
* Cell: the logic's output driver (kit-size inverter) on T drives the gate of the cell's 4 uA PMOS
* source between VDD12 (off) and the bias line VPB (on); the source's drain sits on X in both
* states. (A first cut steered the current with a PMOS pair and a second inverter: seven devices a
* cell, which made idac over half of the loop's simulation time; doc/notes/idac-sim-cost.md.)
* Summing mirror: X is an NMOS diode (M1); its gate reaches the output NMOS (M2) through a kit rppd
* (66 k) and a cap_cmim (3 pF) at M2's gate: a pole near 0.7 MHz that filters the sigma-delta's
* one-cell dither. RCBYP = 1 turns on an NMOS switch across the resistor, for acquisition.
* The hv cascode's gate CG is a replica of the mirror at mid-scale (16 uA in a 1/8 copy): M2's
* drain matches the diode's voltage at mid-code; elsewhere the copy error is a smooth bow.
* IB: 20 uA sourced into the pin by bias (NMOS diode). All cells derive from it (D5).
* Ports: VDD12 VSS IB RCBYP CTRL T62 .. T0

* one cell: T in, 4 uA out to X (the summing bus) while T = 1. Three devices a cell, so that the
* 63 cells stay cheap to simulate in the whole loop (doc/notes/idac-sim-cost.md).
.subckt idac_cell VDD12 VSS VPB X T
* the logic's output driver: a kit inv_1 size inverter whose pull-down ends on the bias line VPB, so
* that its output G is the source's gate: VDD12 (off) for T = 0, VPB (on) for T = 1
xinp G T VDD12 VDD12 sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xinn G T VPB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* current source, gate-switched: w*l = 16 um2, sigma(dVth) = 2.2 mV/4 = 0.55 mV, about 0.5% of
* 4 uA; l = 4u for ro; its drain stays on X in both states, so a cell switches without a starved node
xmcs X G VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cw_G G VSS 0.3f
* wire-load estimate: 3 um of Metal1 at 0.1 fF/um (inverter to source gate)
Cw_X X VSS 0.5f
* wire-load estimate: 5 um of Metal2 at 0.1 fF/um (the cell's tap on the X bus)
.ends idac_cell

.subckt idac VDD12 VSS IB RCBYP CTRL T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
* ---- reference: IB into 10 NMOS units (w=4u l=2u, 2 uA each, weak inversion)
xmnb IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS cell bias: 20 uA into 5 cell units (4 uA each: the cells copy it 1:1)
xmnp VPB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb VPB VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* VPB decoupling: 2 pF (cap_cmim 36u x 36u) holds the bias line when a cell's driver pulls its gate
* (about 10 fF) down to VPB: one cell's kick moves VPB by about 3 mV for a few ns
xcvpb VPB VDD12 cap_cmim w=36u l=36u

* ---- 63 cells
xc0 VDD12 VSS VPB X T0 idac_cell
xc1 VDD12 VSS VPB X T1 idac_cell
xc2 VDD12 VSS VPB X T2 idac_cell
xc3 VDD12 VSS VPB X T3 idac_cell
xc4 VDD12 VSS VPB X T4 idac_cell
xc5 VDD12 VSS VPB X T5 idac_cell
xc6 VDD12 VSS VPB X T6 idac_cell
xc7 VDD12 VSS VPB X T7 idac_cell
xc8 VDD12 VSS VPB X T8 idac_cell
xc9 VDD12 VSS VPB X T9 idac_cell
xc10 VDD12 VSS VPB X T10 idac_cell
xc11 VDD12 VSS VPB X T11 idac_cell
xc12 VDD12 VSS VPB X T12 idac_cell
xc13 VDD12 VSS VPB X T13 idac_cell
xc14 VDD12 VSS VPB X T14 idac_cell
xc15 VDD12 VSS VPB X T15 idac_cell
xc16 VDD12 VSS VPB X T16 idac_cell
xc17 VDD12 VSS VPB X T17 idac_cell
xc18 VDD12 VSS VPB X T18 idac_cell
xc19 VDD12 VSS VPB X T19 idac_cell
xc20 VDD12 VSS VPB X T20 idac_cell
xc21 VDD12 VSS VPB X T21 idac_cell
xc22 VDD12 VSS VPB X T22 idac_cell
xc23 VDD12 VSS VPB X T23 idac_cell
xc24 VDD12 VSS VPB X T24 idac_cell
xc25 VDD12 VSS VPB X T25 idac_cell
xc26 VDD12 VSS VPB X T26 idac_cell
xc27 VDD12 VSS VPB X T27 idac_cell
xc28 VDD12 VSS VPB X T28 idac_cell
xc29 VDD12 VSS VPB X T29 idac_cell
xc30 VDD12 VSS VPB X T30 idac_cell
xc31 VDD12 VSS VPB X T31 idac_cell
xc32 VDD12 VSS VPB X T32 idac_cell
xc33 VDD12 VSS VPB X T33 idac_cell
xc34 VDD12 VSS VPB X T34 idac_cell
xc35 VDD12 VSS VPB X T35 idac_cell
xc36 VDD12 VSS VPB X T36 idac_cell
xc37 VDD12 VSS VPB X T37 idac_cell
xc38 VDD12 VSS VPB X T38 idac_cell
xc39 VDD12 VSS VPB X T39 idac_cell
xc40 VDD12 VSS VPB X T40 idac_cell
xc41 VDD12 VSS VPB X T41 idac_cell
xc42 VDD12 VSS VPB X T42 idac_cell
xc43 VDD12 VSS VPB X T43 idac_cell
xc44 VDD12 VSS VPB X T44 idac_cell
xc45 VDD12 VSS VPB X T45 idac_cell
xc46 VDD12 VSS VPB X T46 idac_cell
xc47 VDD12 VSS VPB X T47 idac_cell
xc48 VDD12 VSS VPB X T48 idac_cell
xc49 VDD12 VSS VPB X T49 idac_cell
xc50 VDD12 VSS VPB X T50 idac_cell
xc51 VDD12 VSS VPB X T51 idac_cell
xc52 VDD12 VSS VPB X T52 idac_cell
xc53 VDD12 VSS VPB X T53 idac_cell
xc54 VDD12 VSS VPB X T54 idac_cell
xc55 VDD12 VSS VPB X T55 idac_cell
xc56 VDD12 VSS VPB X T56 idac_cell
xc57 VDD12 VSS VPB X T57 idac_cell
xc58 VDD12 VSS VPB X T58 idac_cell
xc59 VDD12 VSS VPB X T59 idac_cell
xc60 VDD12 VSS VPB X T60 idac_cell
xc61 VDD12 VSS VPB X T61 idac_cell
xc62 VDD12 VSS VPB X T62 idac_cell

* ---- summing mirror: M1 (diode at X) and M2, 8 x w=5u l=1u each: Vgs ~0.45 V at 252 uA, weak
* inversion at one cell; equal sizes for a 1:1 copy
xm1 X X VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 Z G2 VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* RC: 66 k (rppd w=0.5u, 507.8 ohm/um + 140 ohm) and 3 pF (cap_cmim 45u x 45u at ~1.5 fF/um2):
* 1/(2 pi R C) ~0.7 MHz, inside 0.5 to 1 MHz with the kit's R and C spreads
xrf X G2 VSS rppd w=0.5u l=130.5u
xcf G2 VSS cap_cmim w=45u l=45u
* bypass: NMOS w=4u l=0.13u, ~0.2 k at a 0.2 to 0.45 V channel with the gate at 1.2 V
xsb X RCBYP G2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hv cascode to CTRL: 8 x w=5u min l (Vgs ~0.8 V at 252 uA); a fixed gate, so that no unfiltered
* code step reaches the output through M2's drain (see doc/notes/idac-copy.md)
xmc2 CTRL CG Z VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* its gate: a 1/8 replica at 16 uA (mid-scale, 128 uA, in the full-size devices): CG = Vgs(M1) +
* Vgs(hv) at mid-code, about 1.1 V, from a 1.2 V-domain PMOS source (4 cell units); away from
* mid-code M2's drain differs from X (a smooth bow, +40% at one cell, -5% near full scale)
xmpcg CG VPB VDD12 VDD12 sg13_lv_pmos w=4u l=4u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh3 CG CG NR VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn3 NR NR VSS VSS sg13_lv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- wire loads
Cw_X X VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um (the summing bus along 63 cells)
Cw_VPB VPB VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um (the cell bias bus)
Cw_CTRL CTRL VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (to the ring's CTRL node)
Cw_IB IB VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from bias)
Cw_RCBYP RCBYP VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
.ends idac
