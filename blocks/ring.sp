* ring: 3-stage CML ring oscillator on npn13G2, rppd loads, 2.5 V, about 5.8 mA.
* Ring bench (benches/ring.py, tt, schematic, 2026-12-20), with 3 bandcap and its real taps: band 0
* 4.07 to 4.53 GHz, band 63 1.12 to 1.30 GHz, over a 16.6..284 uA sink; 6.4 mA from VDD25. That was
* before the tails were cut 12% (doc/notes/ring-cross-coupled-vbc.md); single points at code 32
* moved 2.0 to 2.5% lower at tt and ss_hot after the cut, and the ring bench was not run again.
*
* Each stage holds a fast pair (input: the previous stage) and a delayed pair whose input is the
* previous stage's signal one stage delay later, i.e. this stage's own output (the pair is
* cross-coupled). The stage's fixed tail current is split between the two pairs: the more current in
* the delayed pair, the later the output crosses, and the lower the frequency. The delay that is
* blended in is the stage's own, so it scales with the band capacitance: the control range is the
* same share of f in every band (a fixed delay cell, emitter follower plus RC, gives a share that
* falls as 1/band delay; see doc/notes/ring-fixed-delay.md).
*
* Control: CTRL is a current-summing node. An npn diode and an rppd (Rc) run from VDD25 to CTRL;
* gmprop and idac sink 16 to 268 uA from it. A replica (npn diode, 3 Rc, 50 uA from the bias) gives
* REFS, equal to CTRL at a 150 uA sink. A degenerated npn pair compares CTRL with REFS and splits
* 40 uA; sg13_hv PMOS folds return a fifth of each side: the CTRL side (more current when less is
* sunk) adds to a 9.6 uA floor in the delayed-pair reference, the REFS side to a 70 uA floor in the
* fast-pair reference (delayed share 0.19 at a 16 uA sink, 0.12 at 268 uA). Each reference is an
* npn diode with rppd degeneration and a beta helper; every stage's fast and delayed tails mirror it
* 16:1. The two tails of a stage always add to 16 x 88 uA = 1.41 mA: constant swing and supply.
* More current sunk from CTRL -> CTRL lower -> less delayed-pair current -> higher frequency.
* The delayed floor keeps every stage partly regenerative, which makes up for the band bank's loss.
*
* Bias: 50 uA sunk from IB by the bias block through its cascode; an sg13_hv PMOS diode mirrors it
* from VDD25 (PMOS mirrors: 50 uA fixed npn reference, 70 uA fast floor, 9.6 uA delayed floor).
* Supply: 3 x 1.41 mA stages, 1 mA dummy cmlbuf tail, about 0.6 mA of bias: 5.8 mA from VDD25.
*
* Stage k: inputs P(k-1)/N(k-1), outputs Pk/Nk (inverting: input P high pulls Pk low).
* Loads for equal timing: stage 1 drives ccspd (outside) and a dummy cmlbuf input (inside); stages 2
* and 3 drive a cmlbuf each (outside) and a dummy ccspd tap each (inside), with the detector's two
* gate devices as its load.
*
* Self-heating: every npn13G2 here runs with selft=0, as in the divider chain. With selft=1 the loop
* stopped at ss_hot (NaN in the thermal node, doc/notes/div-selfheat-nan.md). It leaves out 1.6 to
* 4.7 K of heating a device, a few mV of Vbe (3 to 9 mV), which the 0.2 V of tail degeneration absorbs.

.subckt ring_stage VDD25 VSS INP INN OP ON VBF VBL
xrlp VDD25 OP VSS rppd w=4u l=4.35u                          $ 300 ohm: 0.3 V swing single-ended at the heavy (near-sine) load; 0.4 mA/um
xrln VDD25 ON VSS rppd w=4u l=4.35u                          $ as xrlp
xcfp OP VSS cap_cmim w=7.25u l=7.25u                         $ 80 fF fixed: puts band 0's top above 3.55 GHz at ss_hot (3.23 GHz with 110 fF)
xcfn ON VSS cap_cmim w=7.25u l=7.25u                         $ as xcfp
xq1 OP INP EF VSS npn13G2 Nx=2 selft=0                       $ fast pair: Nx=2 halves re (28 ohm at Nx=1 caps the gain at 4); 1.6 mA peak
xq2 ON INN EF VSS npn13G2 Nx=2 selft=0                       $ as xq1
xq3 ON OP EL VSS npn13G2 Nx=1 selft=0                        $ delayed (cross-coupled) pair: at most 0.6 mA; Nx=1 is the smallest
xq4 OP ON EL VSS npn13G2 Nx=1 selft=0                        $ as xq3
xqtf EF VBF TF VSS npn13G2 Nx=4 m=4 selft=0                  $ fast tail, 16 units = 16x the fast reference
xrtf TF VSS VSS rppd w=4u l=1.7u                             $ 128 ohm = 2 kohm / 16: degeneration sets the ratio, 0.2 V
xqtl EL VBL TL VSS npn13G2 Nx=4 m=4 selft=0                  $ delayed tail, 16 units = 16x the delayed reference
xrtl TL VSS VSS rppd w=4u l=1.7u                             $ as xrtf
.ends ring_stage

.subckt ring VDD25 VSS CTRL IB P1 N1 P2 N2 P3 N3
* ---- reference current from IB -----------------------------------------------------------------
xmp0 IB IB VDD25 VDD25 sg13_hv_pmos w=11.5u l=1u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u  $ diode for the 50 uA sunk by bias, l=1u for mirror accuracy; 11.5u puts the floors 13% under IB's ratios, so the cross-coupled pairs' forward Vbc (the swing) stays under 0.4 V at ss_hot
xmp1 NBB IB VDD25 VDD25 sg13_hv_pmos w=11.5u l=1u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u $ 1:1, 50 uA into the fixed npn reference: REFS and the 40 uA steering stay where they were
xmpf0 NVF IB VDD25 VDD25 sg13_hv_pmos w=16.2u l=1u ng=1 as=5.508p ad=5.508p ps=33.08u pd=33.08u $ 70 uA floor of the fast reference
xmpl0 NVL IB VDD25 VDD25 sg13_hv_pmos w=2.2u l=1u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  $ 9.6 uA floor of the delayed reference: always some regeneration
xqdb NBB NBB EBB VSS npn13G2 Nx=1 selft=0                    $ fixed npn reference diode, 50 uA
xrdb EBB VSS VSS rppd w=0.5u l=7.6u                          $ 4 kohm, 0.2 V degeneration
xcbb NBB VSS cap_cmim w=26u l=26u                            $ 1 pF: the dummy tail's Cbc put 0.1 V of 2f ripple on NBB (4 kohm node), which drove xqst into saturation at ss_hot
* ---- CTRL node and its replica ---------------------------------------------------------------
xqcd VDD25 VDD25 NCD VSS npn13G2 Nx=1 m=3 selft=0            $ level shift one Vbe below VDD25; 3 units: same density as the replica at 150 uA
xrc NCD CTRL VSS rppd w=1u l=7.7u                            $ Rc = 2 kohm: 16..268 uA moves CTRL by 0.5 V (plus 70 mV of diode)
xqrd VDD25 VDD25 NRD VSS npn13G2 Nx=1 selft=0                $ replica diode, 50 uA
xrr NRD REFS VSS rppd w=1u l=23.2u                           $ 3 Rc: REFS = CTRL at a 150 uA sink (middle of 16..268)
xqsr REFS NBB ESR VSS npn13G2 Nx=1 selft=0                   $ 50 uA replica sink, 1:1 of the fixed reference
xrsr ESR VSS VSS rppd w=0.5u l=7.6u                          $ 4 kohm, as xrdb
* ---- steering pair: splits 40 uA between the delayed and fast references ----------------------
xqa NCL CTRL EA VSS npn13G2 Nx=1 selft=0                     $ CTRL side: current for the delayed pairs
xqb NCF REFS EB VSS npn13G2 Nx=1 selft=0                     $ REFS side: current added to the fast floor
xrea EA ST VSS rppd w=0.5u l=18u                             $ 9.3 kohm: +/-0.3 V steers 4..36 uA, nearly linear
xreb EB ST VSS rppd w=0.5u l=18u                             $ as xrea
xqst ST NBB EST VSS npn13G2 Nx=1 selft=0                     $ 40 uA steering tail (0.8 of the reference)
xrst EST VSS VSS rppd w=0.5u l=9.5u                          $ 5 kohm = 4 kohm / 0.8
xmdl NCL NCL VDD25 VDD25 sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ folds the CTRL-side current up; |Vgs| 0.85 V keeps xqa out of saturation (CTRL up to 1.8 V)
xmml NVL NCL VDD25 VDD25 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1:5 into the delayed reference (1..7 uA): sets the 12% range
xmdf NCF NCF VDD25 VDD25 sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u    $ folds the REFS-side current up
xmmf NVF NCF VDD25 VDD25 sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ 1:5 into the fast reference (plus the floor)
* ---- tail references (npn diode, rppd degeneration, beta helper, decoupling) -----------------
xqdf NVF VBF EDF VSS npn13G2 Nx=1 selft=0                    $ fast reference, 60..100 uA
xrdf EDF VSS VSS rppd w=0.5u l=3.8u                          $ 2 kohm: 0.2 V at 100 uA; tails use 2k/16
xqhf VDD25 NVF VBF VSS npn13G2 Nx=1 selft=0                  $ beta helper: the 3 x 16 tail bases would take 20% of the reference
xrhf VBF VSS VSS rppd w=0.5u l=77u                           $ 40 kohm: 25 uA through the helper
xcbf VBF VSS cap_cmim w=26u l=26u                            $ 1 pF: filters the reference's noise into the tails (pole ~0.2 GHz)
xqdl NVL VBL EDL VSS npn13G2 Nx=1 selft=0                    $ delayed reference, 4..36 uA
xrdl EDL VSS VSS rppd w=0.5u l=3.8u                          $ as xrdf
xqhl VDD25 NVL VBL VSS npn13G2 Nx=1 selft=0                  $ beta helper, as xqhf
xrhl VBL VSS VSS rppd w=0.5u l=77u                           $ as xrhf
xcbl VBL VSS cap_cmim w=26u l=26u                            $ as xcbf
xcnf NVF VSS cap_cmim w=18.4u l=18.4u                        $ 0.5 pF on the PSP mirrors' output: without it a current into NVF peaked 10 dB on VBF at ss_hot (helper loop near oscillation); 0.5 dB and a 118 MHz pole with it
xcnl NVL VSS cap_cmim w=18.4u l=18.4u                        $ as xcnf: 17.6 dB of peaking on VBL without it, 0.8 dB and 66 MHz with it (1 pF: 36 MHz, too slow for the tuning path)
* ---- the three stages (each inverting: three inversions close the loop) ----------------------
xs1 VDD25 VSS P3 N3 P1 N1 VBF VBL ring_stage
xs2 VDD25 VSS P1 N1 P2 N2 VBF VBL ring_stage
xs3 VDD25 VSS P2 N2 P3 N3 VBF VBL ring_stage
* ---- dummy loads for equal stage timing --------------------------------------------------------
* stage 1: dummy cmlbuf input (npn pair base, Nx=1, 1 mA tail, as the real cmlbuf on stages 2, 3)
xqd1 VDD25 P1 ED VSS npn13G2 Nx=1 selft=0                    $ same device as the cmlbuf input
xqd2 VDD25 N1 ED VSS npn13G2 Nx=1 selft=0                    $ as xqd1
xqdt ED NBB EDT VSS npn13G2 Nx=4 m=5 selft=0                 $ 1 mA tail: 20x the 50 uA reference
xrdt EDT VSS VSS rppd w=2u l=1.3u                            $ 200 ohm = 4 kohm / 20
* stages 2 and 3: dummy ccspd tap with the detector's own gate load, so the three stages match at
* every corner. The detector's gates sit at VCM (0.6 V) and its transconductors' sources and drains at
* their rails in the hold; the ring has no 1.2 V rail, so an rppd divider from VDD25 makes a local
* 1.2 V (NVD, it tracks VDD25 as VDD12 does) and 0.6 V (NVC). Only gate charge flows from NVD.
xrv1 VDD25 NVD VSS rppd w=0.5u l=124u                        $ 65 kohm: 1.3 V at 20 uA; same width as xrv2, xrv3 so the ratio holds over corners
xrv2 NVD NVC VSS rppd w=0.5u l=57.5u                         $ 30 kohm: 0.6 V
xrv3 NVC VSS VSS rppd w=0.5u l=57.5u                         $ as xrv2
xcvd NVD VSS cap_cmim w=26u l=26u                            $ 1 pF: holds NVD against the dummy PMOS gates' charge
xcvc NVC VSS cap_cmim w=8.2u l=8.2u                          $ 0.1 pF: quiet VCM for the four dummy gates
xcc2p G2P P2 cap_cmim w=8.2u l=8.2u                          $ 101 fF, the detector's coupling cap (top plate on the gate side, as there)
xrt2p G2P NVC VSS rppd w=0.5u l=96u                          $ 50 kohm to VCM, the detector's bias resistor
xmn2p VSS G2P VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u        $ the detector's NMOS transconductor, source and drain at VSS
xmp2p NVD G2P NVD NVD sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u      $ the detector's PMOS transconductor, source and drain at 1.2 V
xcc2n G2N N2 cap_cmim w=8.2u l=8.2u                          $ as xcc2p
xrt2n G2N NVC VSS rppd w=0.5u l=96u                          $ as xrt2p
xmn2n VSS G2N VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u        $ as xmn2p
xmp2n NVD G2N NVD NVD sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u      $ as xmp2p
xcc3p G3P P3 cap_cmim w=8.2u l=8.2u                          $ as xcc2p
xrt3p G3P NVC VSS rppd w=0.5u l=96u                          $ as xrt2p
xmn3p VSS G3P VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u        $ as xmn2p
xmp3p NVD G3P NVD NVD sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u      $ as xmp2p
xcc3n G3N N3 cap_cmim w=8.2u l=8.2u                          $ as xcc2p
xrt3n G3N NVC VSS rppd w=0.5u l=96u                          $ as xrt2p
xmn3n VSS G3N VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u        $ as xmn2p
xmp3n NVD G3N NVD NVD sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u      $ as xmp2p
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (as the detector's tap wire, Cw_RP)
Cw_P2D P2 VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_N2D N2 VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_P3D P3 VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_N3D N3 VSS 3f
* ---- wire loads --------------------------------------------------------------------------------
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um (stage to next stage, band bank, taps)
Cw_P1 P1 VSS 6f
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um
Cw_N1 N1 VSS 6f
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um
Cw_P2 P2 VSS 6f
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um
Cw_N2 N2 VSS 6f
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um
Cw_P3 P3 VSS 6f
* wire-load estimate: 60 um of Metal2 at 0.1 fF/um
Cw_N3 N3 VSS 6f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (CTRL to idac and gmprop)
Cw_CTRL CTRL VSS 10f
* wire-load estimate: 80 um of Metal2 at 0.1 fF/um (tail bias to the three stages)
Cw_VBF VBF VSS 8f
* wire-load estimate: 80 um of Metal2 at 0.1 fF/um
Cw_VBL VBL VSS 8f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (IB from the bias block)
Cw_IB IB VSS 5f
.ends ring
