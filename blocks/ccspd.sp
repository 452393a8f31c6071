* ccspd: complementary charge-sampling phase detector (Tarcs, D1 and D2 of the architecture).
*
* Each ring tap (RP, RN: ring stage 1, CML around 2.3 V) is AC-coupled inside by cap_cmim onto a gate
* node (GP, GN) biased at VCM (0.6 V) through a large rppd. GP drives an NMOS transconductor to a
* shared source tail (VSS through the PDEN-gated NMOS) and a PMOS transconductor to a shared source tail
* (VDD12 through the PDEN-gated PMOS). Each transconductor reaches the sample node through a switch at
* its drain: NMOS switch gated by SMP, PMOS switch gated by SMPB. During the window SP is driven as an
* inverter of RP: a late ring (RP still low in the window) pushes SP up, so SP > SN (the sign
* convention). Cs = cap_cmim to VSS, not reset; an rppd from each sample node to VCM sets the leak.
*
* PDEN low turns off both tails and clamps the transconductors' drains (DN to VSS, DP to VDD12): no
* transconductor current and no tap-dependent charge can reach SP/SN, which the leak holds at VCM.
* The switches themselves stay gated by SMP/SMPB (they are driven directly by pulse's final drivers, so
* no logic may sit in the window's path).
*
* Ports: VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN
.subckt ccspd VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN

* --- tap coupling: top plate (PLUS) on the gate side, bottom plate on the low-impedance ring side
xccp GP RP cap_cmim w=8.2u l=8.2u   ; 101 fF (about 100 fF): about 2:1 over the two gates, so 0.7 of the tap swing reaches them
xccn GN RN cap_cmim w=8.2u l=8.2u   ; matched to xccp
xrbp GP VCM VSS rppd w=0.5u l=96u   ; 50 kohm bias to VCM: high-pass at about 25 MHz, far below 1.6 GHz
xrbn GN VCM VSS rppd w=0.5u l=96u   ; matched to xrbp

* --- local inverter for the PMOS tail's enable
xmeib PDENB PDEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xmeip PDENB PDEN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, 2x the NMOS

* --- tails (enable), shared by the SP and SN legs: the differential current does not pass through them
xmtn TN PDEN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u        ; about the two NMOS transconductors' width: 15 mV drop in the window
xmtp TP PDENB VDD12 VDD12 sg13_lv_pmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; about the two PMOS transconductors' width: 15 mV drop in the window

* --- SP leg (gate GP, from RP)
xmgnp DNP GP TN VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; gm about 1.8 mS at Vgs = 0.6 V (moderate inversion): sets Kpd with xmgpp
xmgpp DPP GP TP VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u   ; 1.5x the NMOS: equal current at 0.6 V, so the common mode barely moves
xmsnp SP SMP DNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; switch: about 0.3 kohm on (below 1/gm), small drain on SP
xmspp SP SMPB DPP VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; 2x the NMOS switch
xcsp SP VSS cap_cmim w=5.6u l=5.6u  ; Cs 47 fF (about 50 fF): with switches, leak and the next stages the node stays within 65 fF
xrlp SP VCM VSS rppd w=0.5u l=119u  ; leak, about 62 kohm: tau = 3.9 ns with the node's 63 fF (3 to 5 ns over corners)

xmcnp DNP PDENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; PDEN low: holds DNP at VSS, so the switches share no signal-dependent charge
xmcpp DPP PDEN VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; PDEN low: holds DPP at VDD12 (same width: the two dumps on SP cancel)

* --- SN leg (gate GN, from RN): a copy of the SP leg
xmgnn DNN GN TN VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; matched to xmgnp
xmgpn DPN GN TP VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u   ; matched to xmgpp
xmsnn SN SMP DNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to xmsnp
xmspn SN SMPB DPN VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; matched to xmspp
xcsn SN VSS cap_cmim w=5.6u l=5.6u  ; matched to xcsp
xrln SN VCM VSS rppd w=0.5u l=119u  ; matched to xrlp
xmcnn DNN PDENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; matched to xmcnp
xmcpn DPN PDEN VDD12 VDD12 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; matched to xmcpp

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
