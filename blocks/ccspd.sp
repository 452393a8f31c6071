* ccspd: complementary charge-sampling phase detector (Tarcs, D1 and D2 of the architecture).
*
* Each ring tap (RP, RN: ring stage 1, CML around 2.3 V) is AC-coupled inside by cap_cmim onto a gate
* node (GP, GN) biased at VCM (0.6 V) through a large rppd. GP drives an NMOS transconductor from VSS
* and a PMOS transconductor from VDD12; each reaches the sample node SP through an enable (PDEN) and a
* switch in series (NMOS gated by SMP, PMOS gated by SMPB). During the window SP is driven as an
* inverter of RP: a late ring (RP still low in the window) pushes SP up, so SP > SN (the sign
* convention). Cs = cap_cmim to VSS, not reset; an rppd from each sample node to VCM sets the leak.
*
* The enables sit between the switch and the transconductor. With PDEN low the node between switch
* and enable (XNP, XPP) touches no gate: the switches still close at every window but only share SP
* with that node, which settles at SP, so the leak holds SP = SN = VCM whatever the tap's phase
* (det bench, tt: 0.008 mV worst held |SP - SN| over five phases, against 42 mV with the enables at
* the rails, whose floating nodes followed the gate; doc/notes/ccspd-pden-residual.md). The enables'
* capacitance on XNP and DNP costs held gain, which a smaller Cs restores. With PDEN high the
* transconductors' drains rest at the rails between windows and step towards SP when the window
* opens; that step, through Cgd and the channel charge, kicks about 2 fC into the tap.
* The switches are driven directly by pulse's final drivers: no logic sits in the window's path.
* SMP drives two 2 um NMOS gates, SMPB two 6 um PMOS gates.
*
* Ports: VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN
.subckt ccspd VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN

* --- tap coupling: top plate (PLUS) on the gate side, bottom plate on the low-impedance ring side
xccp GP RP cap_cmim w=8.2u l=8.2u   ; 101 fF (about 100 fF): about 2:1 over the two gates, so 0.7 of the tap swing reaches them
xccn GN RN cap_cmim w=8.2u l=8.2u   ; matched to xccp
xrbp GP VCM VSS rppd w=0.5u l=96u   ; 50 kohm bias to VCM: high-pass at about 25 MHz, far below 1.6 GHz
xrbn GN VCM VSS rppd w=0.5u l=96u   ; matched to xrbp

* --- local inverter for the PMOS enables
xmeib PDENB PDEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xmeip PDENB PDEN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, 2x the NMOS

* --- SP leg (gate GP, from RP): transconductor at the rail, enable, switch at SP
xmgnp DNP GP VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; gm about 1.8 mS at Vgs = 0.6 V (moderate inversion): sets Kpd with xmgpp
xmgpp DPP GP VDD12 VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u  ; 1.5x the NMOS: equal current at 0.6 V, so the common mode barely moves
xmenp XNP PDEN DNP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; enable: 3x the switch; 4u to 8u give the same gain within 2 % (on-resistance against drain capacitance)
xmepp XPP PDENB DPP VDD12 sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; enable: 2x the PMOS switch, whose weak drive it shares (source near 0.8 V)
xmsnp SP SMP XNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; switch: about 0.3 kohm on (below 1/gm), small drain on SP
xmspp SP SMPB XPP VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 3x the NMOS switch: its source sits near 0.8 V (body effect), so its drive is weak
xcsp SP VSS cap_cmim w=3.9u l=3.9u  ; Cs 23 fF: the node as before, since gmprop's pair and input pole take 7 fF more of it (14 fF in all)
xrlp SP VCM VSS rppd w=0.5u l=103u  ; leak, about 52 kohm: the loaded node's tau 3.8 ns at tt and under 5 ns at ss_hot (5.4 and 7.8 ns with 74 kohm)

* --- SN leg (gate GN, from RN): a copy of the SP leg, with its own enables (no path between the legs)
xmgnn DNN GN VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; matched to xmgnp
xmgpn DPN GN VDD12 VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u  ; matched to xmgpp
xmenn XNN PDEN DNN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; matched to xmenp
xmepn XPN PDENB DPN VDD12 sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; matched to xmepp
xmsnn SN SMP XNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to xmsnp
xmspn SN SMPB XPN VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matched to xmspp
xcsn SN VSS cap_cmim w=3.9u l=3.9u  ; matched to xcsp
xrln SN VCM VSS rppd w=0.5u l=103u  ; matched to xrlp

* --- wire loads
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_RP RP VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_RN RN VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_SMP SMP VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_SMPB SMPB VSS 3f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_SP SP VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_SN SN VSS 2f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_VCM VCM VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_PDEN PDEN VSS 3f
.ends ccspd
