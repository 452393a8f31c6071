* ccspd: complementary charge-sampling phase detector (Tarcs, D1 and D2 of the architecture).
*
* Each ring tap (RP, RN: ring stage 1, CML around 2.3 V) is AC-coupled inside by cap_cmim onto a gate
* node (GP, GN) biased at VCM (0.6 V) through a large rppd. GP drives an NMOS transconductor from VSS
* and a PMOS transconductor from VDD12, each through a rail-side enable (PDEN) and reaching the sample
* node SP through a switch at its drain (NMOS gated by SMP, PMOS gated by SMPB). During the window SP is
* driven as an inverter of RP: a late ring (RP still low in the window) pushes SP up, so SP > SN (the
* sign convention). Cs = cap_cmim to VSS, not reset; an rppd from each sample node to VCM sets the leak.
*
* PDEN low turns the enables off (no transconductor current reaches SP/SN, which the leak pulls to
* VCM) and weakly holds the transconductors' drains at the rails. Each leg has its own enables, so no
* path joins the SP and SN legs when they are off. Known residual (det bench, tt): the off legs'
* floating nodes still follow the gate at 3.2 GHz and leave about 40 mV of SP - SN; see
* doc/notes/ccspd-transconductor-paths.md.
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

* --- SP leg (gate GP, from RP): enable at the rail, transconductor, switch at SP. In the hold the
* transconductors carry no current, so their drains rest at the rails (DNP = TNP = VSS, DPP = TPP =
* VDD12) whatever the tap's phase: what SP shares with them when the window opens is the same for
* SP and SN and does not depend on the phase.
xmtnp TNP PDEN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u     ; enable (rail side): about the transconductor's width, 15 mV drop in the window
xmtpp TPP PDENB VDD12 VDD12 sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; enable (rail side), as xmtnp
xmgnp DNP GP TNP VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; gm about 1.8 mS at Vgs = 0.6 V (moderate inversion): sets Kpd with xmgpp
xmgpp DPP GP TPP VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u  ; 1.5x the NMOS: equal current at 0.6 V, so the common mode barely moves
xmsnp SP SMP DNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; switch: about 0.3 kohm on (below 1/gm), small drain on SP
xmspp SP SMPB DPP VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 3x the NMOS switch: its source sits near 0.8 V (body effect), so its drive is weak
xmcnp DNP PDENB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; PDEN low: weak hold of DNP at VSS (about 40 kohm, 0.7 ns): no tap-dependent charge reaches SP
xmcpp DPP PDEN VDD12 VDD12 sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; PDEN low: weak hold of DPP at VDD12, as xmcnp
xcsp SP VSS cap_cmim w=5u l=5u      ; Cs 37.5 fF (about 50 fF less the switches' and the leak's share): the node stays within 65 fF
xrlp SP VCM VSS rppd w=0.5u l=135u  ; leak, about 68 kohm: tau = 3.9 ns at tt (3 to 5 ns over corners)

* --- SN leg (gate GN, from RN): a copy of the SP leg, with its own enables (no path between the legs)
xmtnn TNN PDEN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u     ; matched to xmtnp
xmtpn TPN PDENB VDD12 VDD12 sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; matched to xmtpp
xmgnn DNN GN TNN VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; matched to xmgnp
xmgpn DPN GN TPN VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u  ; matched to xmgpp
xmsnn SN SMP DNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to xmsnp
xmspn SN SMPB DPN VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matched to xmspp
xmcnn DNN PDENB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; matched to xmcnp
xmcpn DPN PDEN VDD12 VDD12 sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to xmcpp
xcsn SN VSS cap_cmim w=5u l=5u      ; matched to xcsp
xrln SN VCM VSS rppd w=0.5u l=135u  ; matched to xrlp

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
