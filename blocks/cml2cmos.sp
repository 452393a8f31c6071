* cml2cmos: CML at 2.5 V (second div2 output) to a full-swing 1.2 V CMOS clock D4, to 1.3 GHz.
* In:  IP/IN, CML top at VDD25, 0.15 to 0.45 V single-ended swing. D4 is in phase with IP - IN.
* Path: npn emitter followers (2.5 V) -> rppd level shift with cap_cmim speed-up -> sg13_hv NMOS
*       pair (gates near 1.1 V) -> thin-oxide symmetric OTA mirrors at 1.2 V -> two inverters -> D4.
*       Every node that can exceed 1.2 V (followers, shift, pair gates, tail, bias) is on npn, sg13_hv
*       or rppd/cap_cmim; the thin-oxide devices see only the 1.2 V rail's nodes.
* Bias: IB = 50 uA sunk by bias from the IB pin; hv PMOS diode, 1:1 copy into an hv NMOS diode;
*       hv NMOS sinks: 4 x IB per follower, 2 x IB for the pair's tail.
* Current: VDD25 0.52 mA (2 x 0.2 mA followers, 0.1 mA bias); VDD12 0.29 mA with D4 at 800 MHz into
*       div48 (benches/blocks/div_tb.sp, tt, 2026-12-21). D4 duty 53.7% there: the pull-down path
*       has one more mirror than the pull-up.
* Self-heating: every npn13G2 here runs with selft=0. With the kit's default (selft=1) ngspice 45
*      reports "temperature limiting function received NaN" and the chain's transients stall at
*      random times ("timestep too small", 7.5e-24 s, at an npn) whatever the method or step;
*      selft=0 clears it (a known fault of the kit's HBT model). The heating it leaves out is 1.6 to 4.7 K
*      per device (thermal nodes at tt), a few mV of Vbe. See doc/notes/div-selfheat-nan.md.
.subckt cml2cmos VDD25 VDD12 VSS IP IN D4 IB
* --- bias ---
* hv PMOS diode: 2 x 10u/1u, Vsg about 1.05 V at 50 uA
xmpd IB IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv PMOS 1:1 copy into the hv NMOS diode
xmpm nbn IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv NMOS unit 10u/0.5u at 50 uA: low Vov so the tail works with 0.25 V across it
xmnd nbn nbn VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* decoupling of the PSP mirror's output node, 26u x 26u (1 pF): the sinks' drains swing with the
* clock and kick nbn through Cgd, and a PSP-driven bias node without it stopped the divider branch's
* transients at ss_hot (6 of 42 runs, 0 of 42 with 1 pF on cmlbuf's and div2's)
xcnb nbn VSS cap_cmim w=26u l=26u
* --- emitter followers and level shift ---
* followers Nx=1 at 0.2 mA: small load on the div2 latch; emitters near 1.55 V
xqe1 VDD25 IP ep VSS npn13G2 Nx=1 selft=0
xqe2 VDD25 IN en VSS npn13G2 Nx=1 selft=0
* level shift 2.3 kohm x 0.2 mA = 0.46 V: pair gates near 1.1 V (VDD25 and Vbe move oppositely over corners)
xrs1 ep gp VSS rppd w=0.5u l=4.204u
xrs2 en gn VSS rppd w=0.5u l=4.204u
* speed-up caps across the shift: 10u x 10u (150 fF) against about 20 fF of pair gate, edges pass at once
xcs1 ep gp cap_cmim w=10u l=10u
xcs2 en gn cap_cmim w=10u l=10u
* follower sinks: 4 hv NMOS units (0.2 mA), drain near 1.1 V
xmse1 gp nbn VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmse2 gn nbn VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* --- hv NMOS pair: drains in the 1.2 V domain ---
* 10u/0.45u: Vgs about 0.8 V at 50 uA, source near 0.3 V; 0.6 Vppd in steers the tail fully
xmp1 dp gp cs VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp2 dn gn cs VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* tail: 2 hv NMOS units, 0.1 mA
xmt cs nbn VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* --- symmetric OTA at 1.2 V (thin oxide) ---
* PMOS diodes 4u/0.15u: Vsg about 0.6 V at 0.1 mA keeps the pair's drains near 0.6 V
xma dn dn VDD12 VDD12 sg13_lv_pmos w=8u l=0.15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb dp dp VDD12 VDD12 sg13_lv_pmos w=8u l=0.15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* x2 copies: 0.2 mA charges the output node (about 15 fF) by 0.6 V in 45 ps
* IN high: xmp2 on, xma on; xmc copies 0.2 mA into the NMOS diode, xmf pulls o low
xmc nm dn VDD12 VDD12 sg13_lv_pmos w=16u l=0.15u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xme nm nm VSS VSS sg13_lv_nmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmf o nm VSS VSS sg13_lv_nmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* IP high: xmp1 on, xmb on; xmd pushes o high (o, and D4 after two inverters, follow IP - IN)
xmd o dp VDD12 VDD12 sg13_lv_pmos w=16u l=0.15u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* --- output inverters ---
* first inverter small (light load on o); second drives div48's clock pins and wire (about 30 fF)
xi1n o2 o VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p o2 o VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n D4 o2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p D4 o2 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- wire loads ---
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (from div2)
Cw_IP IP VSS 4f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (from div2)
Cw_IN IN VSS 4f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (to div48)
Cw_D4 D4 VSS 5f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_IB IB VSS 10f
.ends cml2cmos
