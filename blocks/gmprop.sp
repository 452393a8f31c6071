* gmprop: proportional-path transconductor of Tarcs.
* Sinks Iout = Iq + Gm (V(SP) - V(SN)) from CTRL (the ring's 2.5 V current-summing node).
*   Iq = 16 uA (1.6 x IB); Gm = 0.91 / (2 Rs), about 7.3 uA/V at TRIM = 7 (Rs = 62.3 k), geometric
*   steps of 1.1 per code: x0.515 at TRIM = 0 to x2.13 at TRIM = 15 (1.1^-7, 1.1^8; gmprop_tb, tt).
* Topology: a resistor-defined V-I converter. Two small OTAs force the ends of a kit rppd string to
* V(SP) and V(SN) through PMOS followers M1A/M1B (each fed by a 16 uA cascoded PMOS tail), so the
* string carries i = (V(SP) - V(SN)) / Rs exactly (no 2/gm term: D5, Gm tracks the rppd reference).
* The follower currents 16 uA -/+ i land on NMOS diodes; a 1/2 copy of side B (16 uA + i) goes to
* the output node NX, which also carries 6 uA from IB: Iout = 16 uA + i/2 (rest currents measured).
* The OTA inputs are PMOS with the well tied to their own (common-mode following) source, so SP/SN
* see little gate capacitance while the loop follows (7.1 fF at 10 MHz; 30 fF at 100 MHz, where the
* 61 MHz loop no longer bootstraps the gate-source capacitance).
* TRIM picks one of 16 taps of the string through a 4-level NMOS switch tree (no decoder); a twin
* sense tree takes the tap's voltage to OTA B (Kelvin), so the ratios are the string's alone.
* The output NMOS sits under an sg13_hv_nmos cascode whose gate CG comes from a stacked replica in
* the 1.2 V domain (about 0.95 V): the thin-oxide devices never see more than that from CTRL.
* IB: 10 uA sourced into the pin by bias (diode-connected NMOS to VSS).
* Ports: VDD12 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL
.subckt gmprop VDD12 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL

* ---- reference: IB into 5 NMOS units (unit w=4u l=2u = 2 uA, weak inversion, long l for matching)
xmnb IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS bias VPB: 4 uA into 2 PMOS units (unit w=4u l=1u, 2 uA)
xmnp VPB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb VPB VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS cascode bias VPC: 2 uA into a weak (w/l = 1/2) PMOS diode, Vsg ~0.64 V (VPB's is ~0.44 V),
* which leaves the tails ~0.2 V of Vsd under their cascodes and the cascodes ~0.35 V above A
xmnpc VPC IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpcd VPC VPC VDD12 VDD12 sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- side A (SP): OTA, follower, tail, load
* OTA tail 2 uA (1 PMOS unit); it keeps ~0.2 V of Vsd, which only sets CMRR
xmota TA VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* OTA inputs: w*l = 8 um2 each, sigma(dVth) = 2.2 mV*sqrt(2/8) = 1.1 mV (a trade against the
* gate charge that SP sees before the loop settles); w/l = 8 keeps Vsg ~0.38 V at 1 uA so the
* tail keeps its headroom with SP at 0.7 V; the well rides on TA (bootstrapped at low
* frequency); SP's device drains into the diode side (no Miller gain on SP)
xmopa QA SP TA TA sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmoma GA A TA TA sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* OTA loads: w*l = 40 um2 (their mismatch, referred to the input, is about 1.2 mV with both sides)
xmolda QA QA VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmoloa GA QA VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* compensation: about 30 fF on the OTA output (beside M1's mostly bootstrapped gate) keeps the
* loop's unity gain below the follower pole at A
xcca GA VSS cap_cmim w=4.5u l=4.5u
* follower: 8 fingers of w/l = 8u/0.5u (fingers above ~10u are off the model's width range) keep
* Vsg ~0.39 V at 16 uA so GA stays ~0.21 V above VSS; well on A (no body effect)
xm1a DA GA A A sg13_lv_pmos w=8u l=0.5u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* tail: 16 uA (8 PMOS units), above the string's 12.8 uA at 0.8 V and TRIM 7 so that neither
* follower starves; under a PMOS cascode (A moves with SP: the cascode keeps the tail current from
* following it, which would add a parallel path to Rs)
xmta CA VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtca A VPC CA VDD12 sg13_lv_pmos w=4u l=0.5u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load diode: 8 NMOS units (2 uA each at rest, the density of the IB diode, so DA ~ NX)
xmda DA DA VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- side B (SN): the same
xmotb TB VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmopb QB SN TB TB sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmomb GB BS TB TB sg13_lv_pmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmoldb QB QB VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmolob GB QB VSS VSS sg13_lv_nmos w=5u l=4u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xccb GB VSS cap_cmim w=4.5u l=4.5u
xm1b DB GB B B sg13_lv_pmos w=8u l=0.5u ng=1 m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtb CB VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtcb B VPC CB VDD12 sg13_lv_pmos w=4u l=0.5u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdb DB DB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- output: NX = Iq' + (16 u + i)/2 = 6 u + 10 u + i/2 (side B only: a second, mirrored copy of
* side A would add a Vds-dependent ratio error that bends the curve; side A's diode stays as the
* twin load)
* 1/2 copy of side B: four units on DB's eight; its drain (NX) sits at the replica's ~0.30 V, DB ~0.28 V;
* the half share (a quarter before) doubles the output's current range at the same follower current
xmnc2 NX DB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Iq': 3 NMOS units from IB = 6 uA (plus the copy's rest current, 9.8 uA measured = Iq 15.8 uA)
xmn4 NX IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hv cascode to CTRL: min l, 4 x w=5u keeps Vgs ~0.65 V at 16 uA
xmh CTRL CG NX VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* its gate: 2 uA through an hv diode at the same current density (w/8) on an NMOS unit diode, so
* CG = Vgs(unit) + Vgs(hv) and NX sits at the IB diode's voltage (Iq copied 1:1 in Vds too)
xmpcg CG VPB VDD12 VDD12 sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh3 CG CG NR VSS sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmn3 NR NR VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- TRIM complements: minimum inverters (static bits)
xi3p T3B TRIM3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3n T3B TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p T2B TRIM2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p T1B TRIM1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi0p T0B TRIM0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi0n T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- degeneration string from A: segment k runs from tap K(k+1) to tap Kk (K16 = A); the
* resistance from A to tap Kk is Rs(k) = 62.3 k * 1.1^(7-k) (0.91 x the ideal 1/(2 Gm): OTA gain and
* the copy's Vds make up the rest, measured at tt) (both ends sensed: A by OTA A, the tap
* by OTA B through the sense tree). rppd w=0.5u: 507.8 ohm/um + 140 ohm of heads (fitted at tt).
xs15 A K15 VSS rppd w=0.5u l=56.98u
xs14 K15 K14 VSS rppd w=0.5u l=5.45u
xs13 K14 K13 VSS rppd w=0.5u l=6.02u
xs12 K13 K12 VSS rppd w=0.5u l=6.65u
xs11 K12 K11 VSS rppd w=0.5u l=7.35u
xs10 K11 K10 VSS rppd w=0.5u l=8.11u
xs9 K10 K9 VSS rppd w=0.5u l=8.95u
xs8 K9 K8 VSS rppd w=0.5u l=9.87u
xs7 K8 K7 VSS rppd w=0.5u l=10.88u
xs6 K7 K6 VSS rppd w=0.5u l=12u
xs5 K6 K5 VSS rppd w=0.5u l=13.23u
xs4 K5 K4 VSS rppd w=0.5u l=14.58u
xs3 K4 K3 VSS rppd w=0.5u l=16.06u
xs2 K3 K2 VSS rppd w=0.5u l=17.7u
xs1 K2 K1 VSS rppd w=0.5u l=19.49u
xs0 K1 K0 VSS rppd w=0.5u l=21.47u

* ---- force tree from B: levels TRIM3, TRIM2, TRIM1, TRIM0; node Qxyz = bits decided so far.
* NMOS 2 x w=5u l=0.13u: only weakly on (0.6 V channel); it sits inside follower B's loop
xw0 B TRIM3 Q1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw1 B T3B Q0 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw2 Q1 TRIM2 Q11 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw3 Q1 T2B Q10 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw4 Q0 TRIM2 Q01 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw5 Q0 T2B Q00 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw6 Q11 TRIM1 Q111 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw7 Q11 T1B Q110 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw8 Q10 TRIM1 Q101 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw9 Q10 T1B Q100 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw10 Q01 TRIM1 Q011 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw11 Q01 T1B Q010 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw12 Q00 TRIM1 Q001 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw13 Q00 T1B Q000 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw14 Q111 TRIM0 K15 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw15 Q111 T0B K14 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw16 Q110 TRIM0 K13 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw17 Q110 T0B K12 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw18 Q101 TRIM0 K11 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw19 Q101 T0B K10 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw20 Q100 TRIM0 K9 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw21 Q100 T0B K8 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw22 Q011 TRIM0 K7 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw23 Q011 T0B K6 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw24 Q010 TRIM0 K5 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw25 Q010 T0B K4 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw26 Q001 TRIM0 K3 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw27 Q001 T0B K2 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw28 Q000 TRIM0 K1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xw29 Q000 T0B K0 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- sense tree (Kelvin): the same selection, carrying no current, takes the selected tap's
* voltage to OTA B's inverting input BS, so the force tree's switch resistance (weakly on, gate
* 1.2 V on a 0.6 V channel, and signal-dependent) drops out of Rs. w=2u l=0.13u: small, since
* only OTA B's input gate hangs on it
xv0 BS TRIM3 S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv1 BS T3B S0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv2 S1 TRIM2 S11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv3 S1 T2B S10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv4 S0 TRIM2 S01 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv5 S0 T2B S00 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv6 S11 TRIM1 S111 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv7 S11 T1B S110 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv8 S10 TRIM1 S101 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv9 S10 T1B S100 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv10 S01 TRIM1 S011 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv11 S01 T1B S010 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv12 S00 TRIM1 S001 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv13 S00 T1B S000 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv14 S111 TRIM0 K15 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv15 S111 T0B K14 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv16 S110 TRIM0 K13 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv17 S110 T0B K12 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv18 S101 TRIM0 K11 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv19 S101 T0B K10 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv20 S100 TRIM0 K9 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv21 S100 T0B K8 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv22 S011 TRIM0 K7 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv23 S011 T0B K6 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv24 S010 TRIM0 K5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv25 S010 T0B K4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv26 S001 TRIM0 K3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv27 S001 T0B K2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv28 S000 TRIM0 K1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv29 S000 T0B K0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- wire loads
Cw_SP SP VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (gmprop's share of the SP route)
Cw_SN SN VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (gmprop's share of the SN route)
Cw_CTRL CTRL VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (to the ring's CTRL node)
Cw_IB IB VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from bias)
Cw_A A VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (follower and OTA to the string)
Cw_B B VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (follower and OTA to the switch tree)
Cw_NX NX VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (output summing node)
Cw_TRIM3 TRIM3 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TRIM2 TRIM2 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TRIM1 TRIM1 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TRIM0 TRIM0 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
.ends gmprop
