* bias: Tarcs reference currents and detector common mode
*
* One constant-gm (beta multiplier) core on a kit rppd resistor at 1.2 V sets every current:
*   Iu = 10 uA unit; gm of the core's diode device near 1/R (K = 4, moderate-to-strong inversion), so the
*   detector's gm, gmprop's degeneration, the leak and the idac cell all follow the one rppd (D5).
* Sourced into 1.2 V blocks (PMOS mirror outputs, loads are NMOS diodes at 0.5 to 0.7 V):
*   IBGM 10 uA, IBDAC 20 uA, IBCMP 20 uA.
* Sunk from 2.5 V blocks (lv NMOS mirror under an sg13_hv NMOS cascode whose gate is VDD12, so
*   the lv drain stays below VDD12 - Vgs(hv) whatever the 2.5 V block's node does, and stays off
*   while VDD12 is down): IBRING IBBUFD IBBUFO IBDV1 IBC2C IBDRV 50 uA each, IBDV2 30 uA.
*   IBRING, IBC2C and IBDRV follow the core (NB). IBBUFD, IBBUFO, IBDV1 and IBDV2 follow a
*   Vbe / R unit at 2.5 V (NBV), so the divider chain's CML swing falls slightly with temperature
*   instead of rising a third (doc/notes/bias-ptat-2v5.md).
* VCM: VDD12/2 from an rppd divider, 4 pF cap_cmim to VSS.
* EN (1.2 V logic) high = on. EN low: core gates clamped (PG to VDD12, NG, NB and NBV to VSS), the
*   Vbe / R unit's collector node to VSS, start-ups disarmed, divider top switched open (VCM
*   discharges to VSS): leakage only (40 nA from VDD25 at ss_hot).
* Own current from VDD12 beside the delivered 50 uA: core 2 x 10, NMOS-mirror reference 10,
*   divider about 49, start-up < 1: about 80 uA (budget 200 uA). From VDD25: the Vbe / R unit,
*   about 30 uA (reference, collector and output branches of 10 uA each).
*
.subckt bias VDD12 VDD25 VSS EN VCM IBGM IBDAC IBCMP IBRING IBBUFD IBBUFO IBDV1 IBDV2 IBC2C IBDRV

* ---- enable: ENB = not EN (kit lv devices) ----
xmeni_p ENB EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2:1 over the NMOS for a near-centred threshold; minimum length, static signal
xmeni_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum-size pull-down, static signal

* ---- constant-gm core: I = 2 (1 - 1/sqrt(K))^2 / (k' (W/L)1 R^2), K = 4 ----
xm1 NG NG VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* diode, W/L = 1/2: moderate-to-strong inversion at 10 uA (Vgs about 0.58 V at tt, 0.71 V
* at ss_hot, leaving the left PMOS 0.43 V), so gm follows 1/R
xm2 PG NG NR VSS sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* K = 4 copies of xm1 (same L and W for matching); its Vgs deficit across R sets I
xr1 NR VSS VSS rppd w=1u l=62u
* the reference: about 16 kohm (62 squares at 258 ohm plus heads), set for 10 uA at tt;
* w = 1 um for width tolerance
xm3 NG PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1:1 PMOS mirror; unit device of every PMOS output (Vsg about 0.6 V at 10 uA, L = 2 um for ro)
xm4 PG PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* PMOS diode of the core, unit device
xcpg VDD12 PG cap_cmim w=7u l=7u
* 75 fF from PG to VDD12: the PMOS gates follow VDD12 steps at high frequency, so the
* outputs' currents do not kick with supply noise

* ---- start-up: X high while NG is low pulls PG down; the core's NG then pulls X low ----
xms PG X VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* kick device: pulls PG down (PMOS on) while the core sits at zero current
xmsx X NG VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sense: once NG passes about 0.4 V it sinks far more than the pull-up gives, X drops, xms off
xmspu X ENB VDD12 VDD12 sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak pull-up, well below 1 uA: the start-up's only static cost; off when EN is low
xmsoff X ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: holds X low so the kick device cannot start the core

* ---- EN low clamps ----
xmcpg PG EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* EN low: PG to VDD12, every PMOS off
xmcng NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: NG to VSS, core NMOS off
xmcnb NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: NB to VSS, every sunk output off

* ---- PMOS outputs, sourced into the 1.2 V blocks (unit = xm4, 10 uA) ----
xmogm IBGM PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1 unit: IBGM 10 uA
xmodac IBDAC PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2 units: IBDAC 20 uA
xmocmp IBCMP PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2 units: IBCMP 20 uA

* ---- NMOS mirror reference for the sunk outputs: 10 uA into the NB diode ----
xm5 NB PG VDD12 VDD12 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1 PMOS unit feeds the NMOS reference
xmnb NB NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS unit, W/L = 2: Vgs about 0.39 V, close to the outputs' drains (0.43 V) so DIBL adds
* little to the ratio, Vdsat about 0.1 V for the headroom under the hv cascode

* ---- Vbe-referenced unit for the divider chain and its buffers: NBV, 10 uA at tt ----
* Their CML swing is I R on rppd loads. From NB it would rise a third at ss_hot (the core is
* constant-gm: I ~ 1 / (mu R^2)) while Vbe falls, and the latches saturate. Vbe / R on an rppd
* makes the swing follow Vbe instead: 0.90 of tt at ss_hot, 1.11 at ff_cold.
xqv NVC NVB VSS VSS npn13G2 Nx=1 selft=0
* Vbe reference device, 10 uA
xrv NVB VSS VSS rppd w=0.5u l=177u
* 94 kohm: Vbe / R = 8 uA at tt
xmvf NVP NVC NVB VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* follower: holds xrv at the Vbe that the collector current sets
xmvd NVP NVP VDD25 VDD25 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS diode: Vbe / R plus the start-up share
xmvc NVC NVP VDD25 VDD25 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1:1 into the collector: the loop sets Ic = I(xmvd)
xmvo NBV NVP VDD25 VDD25 sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1:1 copy into the NBV diode
xcvc NVC VSS cap_cmim w=18u l=18u
* 0.5 pF: dominant pole of the loop at the collector node (unity gain near 90 MHz)
xmnvs CVS NB VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* start-up and constant-gm share: 2 uA sunk from NVP (a fifth of an xmnb unit)
xmcvs NVP VDD12 CVS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* hv cascode, the sunk outputs' current density
xmvk NVP XV VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* kick: pulls NVP down while XV is high, so the collector node charges in tens of ns
xmvsx XV NVB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sense: once NVB passes about 0.4 V it pulls XV low and the kick stops
xmvpu XV ENB VDD12 VDD12 sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weak pull-up, well below 1 uA, off when EN is low
xmvxo XV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: holds XV low
xmvoff NVC ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: collector node to VSS, follower off
xmnbv NBV NBV VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS unit for IBBUFD, IBBUFO, IBDV1, IBDV2, as xmnb
xmcnbv NBV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low: NBV to VSS

* ---- sunk outputs: lv NMOS mirror (m units of xmnb) under an sg13_hv cascode, gate at VDD12 ----
xmnring CRING NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcring IBRING VDD12 CRING VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, W = 40 um: Vgs about 0.77 V at 50 uA, so the lv drain sits near 0.43 V
* (0.35 V at ss_hot)
xmnbufd CBUFD NBV VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcbufd IBBUFD VDD12 CBUFD VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, as for IBRING
xmnbufo CBUFO NBV VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcbufo IBBUFO VDD12 CBUFO VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, as for IBRING
xmndv1 CDV1 NBV VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcdv1 IBDV1 VDD12 CDV1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, as for IBRING
xmndv2 CDV2 NBV VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 3 units: 30 uA
xmcdv2 IBDV2 VDD12 CDV2 VSS sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* hv cascode scaled 3/5 with the current: same current density, same lv drain voltage
xmnc2c CC2C NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcc2c IBC2C VDD12 CC2C VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, as for IBRING
xmndrv CDRV NB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 units: 50 uA
xmcdrv IBDRV VDD12 CDRV VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* hv cascode, as for IBRING

* ---- VCM = VDD12 / 2 ----
xmvsw VT ENB VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* top switch, open when EN is low; W = 4 um keeps its on-resistance near 0.3 kohm
xrvt VT VCM VSS rppd w=1u l=45u
* top leg about 11.7 kohm: the bottom leg less the switch's on-resistance (0.5 kohm)
xrvb VCM VSS VSS rppd w=1u l=47u
* bottom leg about 12.2 kohm: 49 uA through the divider, 6 kohm source for the detector
xcvcm VCM VSS cap_cmim w=52u l=52u
* about 4 pF: holds VCM against the detector's sampling kicks (tau with 6 kohm: 25 ns)

* ---- wire-load estimates ----
Cw_EN EN VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_PG PG VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_NB NB VSS 30f
* wire-load estimate: 300 um of Metal2 at 0.1 fF/um
Cw_NBV NBV VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_IBGM IBGM VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBDAC IBDAC VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBCMP IBCMP VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBRING IBRING VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBBUFD IBBUFD VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBBUFO IBBUFO VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBDV1 IBDV1 VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBDV2 IBDV2 VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBC2C IBC2C VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_IBDRV IBDRV VSS 80f
* wire-load estimate: 800 um of Metal2 at 0.1 fF/um
Cw_VCM VCM VSS 50f
* wire-load estimate: 500 um of Metal2 at 0.1 fF/um

.ends bias
