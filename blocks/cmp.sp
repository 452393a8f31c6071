* cmp: the bang-bang comparator of the integral path.
* Cascoded NMOS preamp (rppd loads) -> StrongARM latch clocked by STB's rising edge -> NAND SR latch
* -> output inverter -> DEC. DEC = 1 when V(SP) > V(SN) at STB's rising edge; held until the next STB.
* IB: 20 uA sourced into the pin by bias, sunk here by a diode-connected NMOS (blocks.md).
* From VDD12: 30 uA preamp + 5 uA cascode bias (33 uA static, 40 uA average at 100 MHz, tt bench).
* Ports (blocks.md): VDD12 VSS IB SP SN STB DEC.
* Junction areas: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u) (one finger each).

.subckt cmp VDD12 VSS IB SP SN STB DEC

*** bias: IB diode, the preamp tail (x1.5, 30 uA) and the cascode-gate branch (x1/4, 5 uA)
* L = 0.5u for mirror accuracy and output resistance; W/L = 8 keeps Vdsat under 0.1 V so that the
* tail stays saturated with the pair's common source near 0.15 V.
xmib IB IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt TL IB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmcb VCAS IB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cascode gate VCAS = VDD12 - 5 uA x 80 kohm = VDD12 - 0.4 V (308 squares of rppd; 0.81 V at tt):
* it tracks the loads, which hang from VDD12 too, so the cascodes stay saturated at every supply,
* with the pair's drains near 0.37 V (pair Vds 0.2 V, enough in moderate inversion).
xrcb VDD12 VCAS VSS rppd w=0.5u l=154u
* Decoupling on VCAS (340 fF): holds the cascode gates against the latch's common-mode kick,
* which would otherwise reach SP/SN through the pair's drains and Cgd.
xccb VCAS VSS cap_cmim w=15u l=15u

*** preamp: NMOS pair, NMOS cascodes, rppd loads; 15 uA a side
* Input pair, sized for offset and held there: W x L = 0.75 um2 gives sigma(dVt) = 3.9 mV um /
* sqrt(0.75) = 4.5 mV a device, 6.4 mV for the pair (kit mismatch lib): 3 sigma 19 mV of the 25 mV,
* the rest for the latch (divided by the preamp's gain). Any larger and the gate capacitance on the
* 50 fF sample nodes grows with the area (about 6 fF/um2 seen at SP); L = 0.25u with W = 3u keeps
* the pair in moderate inversion (gm/Id about 14/V) and the overlap capacitance (W) low.
xm1 DA SP TL VSS sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2 DB SN TL VSS sg13_lv_nmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Cascodes: they hold the pair's drains still, which stops the latch's swing on OPP/OPN from
* reaching SP/SN through the pair's Cgd (kickback) and removes the Miller effect (input C).
* L = 0.3u: at minimum L the cascode's gm ro (about 10) let the latch's kick through to DA/DB;
* W = 3u: saturated with OPP/OPN down to about 0.5 V, with little capacitance on OPP/OPN.
xmc1 OPN VCAS DA VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmc2 OPP VCAS DB VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Loads: 30 kohm (115 squares of rppd): 0.42 V drop at 15 uA, gain gm R 5.8 (tt bench), OPP/OPN
* common mode 0.78 V for the latch's input pair; R C about 0.3 ns.
xrl1 VDD12 OPN VSS rppd w=0.5u l=58u
xrl2 VDD12 OPP VSS rppd w=0.5u l=58u

*** StrongARM latch: reset (all high) while STB is low, decides on STB's rising edge
* Tail switch: 4u, minimum L (its gate swings the full rail), well over the input pair's current
* for a fast first phase; with the reset PMOS and the cancellers it is the STB load.
xmt2 XT STB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Input pair 1.5u x 0.2u: sigma(dVt) 3.9 / sqrt(0.3) = 7.1 mV a device, 10 mV for the pair, 1.7 mV
* at SP/SN after the preamp's gain. L = 0.2u: in this kit (halo) it carries 1.7x the current of
* 0.13u at Vgs = 0.6 V, for 1.5x the gate area.
* OPP rises when SP > SN: DI1 then falls first and pulls LN low.
xm3 DI1 OPP XT VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm4 DI2 OPN XT VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Kickback cancellers, one on each of OPP/OPN: a 2/3-width copy of the input device with its source
* and drain on STB. As STB rises the copy's channel empties while the input device's fills (XT
* falls), and the reverse at reset, so the common-mode charge drawn from OPP/OPN, which the cascodes
* and the pair's Cgd would pass on to SP/SN, mostly cancels; being a copy, it tracks the corners.
* 2/3 width: the copy acts at STB's edge, before XT moves, and a full copy overshoots.
xmk1 STB OPP STB VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2 STB OPN STB VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cross-coupled NMOS 1.5u x 0.2u (more current than minimum L near mid-rail, where regeneration
* starts), PMOS 2u x 0.13u: regeneration into the SR latch's inputs.
xm5 LN LP DI1 VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm6 LP LN DI2 VSS sg13_lv_nmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm7 LN LP VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 LP LN VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Reset PMOS on the outputs and the inner nodes: 0.5u resets them well within the cycle, so
* no memory of the last decision is left.
xm9 LN STB VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 LP STB VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 DI1 STB VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 DI2 STB VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*** SR latch (NAND pair): LN low sets Q, LP low resets it; both high (reset) holds
* Q = NAND(LN, QB), QB = NAND(LP, Q). NMOS 1u in series, PMOS 1u in parallel.
* LN and LP drive the bottom NMOS of each stack (source at VSS): their gate capacitance is then the
* same whatever the latch holds, so the StrongARM sees equal loads and no memory of the last decision.
xmsp1 Q LN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp2 Q QB VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1 Q QB SQ VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 SQ LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp1 QB LP VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp2 QB Q VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn1 QB Q SQB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrn2 SQB LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** output: DEC = not QB (= Q), sized for 10 fF of logic plus wiring (P 2u, N 1u); an
*** equal dummy inverter on Q keeps the SR latch's two sides equally loaded.
xmop DEC QB VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmon DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp QD Q VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn QD Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*** wire loads
* wire-load estimate: 10 um of Metal2 at 0.1 fF/um
Cw_SP  SP  VSS 1f
* wire-load estimate: 10 um of Metal2 at 0.1 fF/um
Cw_SN  SN  VSS 1f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_IB  IB  VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_STB STB VSS 2f
* wire-load estimate: 10 um of Metal2 at 0.1 fF/um
Cw_OPP OPP VSS 1f
* wire-load estimate: 10 um of Metal2 at 0.1 fF/um
Cw_OPN OPN VSS 1f
* wire-load estimate: 10 um of Metal2 at 0.1 fF/um
Cw_DEC DEC VSS 1f

.ends cmp
