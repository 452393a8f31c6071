* ccspd: complementary charge-sampling phase detector (Tarcs, D1 and D2 of the architecture).
*
* Each ring tap (RP, RN: ring stage 1, CML around 2.3 V) is AC-coupled inside by cap_cmim onto a gate
* node (GP, GN) biased at VCM (0.6 V) through a large rppd. GP drives an NMOS transconductor from VSS
* and a PMOS transconductor from VDD12 (a complementary pair, always on). In the window each one's
* current reaches the sample node SP through a switch (NMOS gated by SMP, PMOS gated by SMPB) and a
* static enable; in the hold it is steered by a dummy switch to DM, a node shared by both legs. During
* the window SP is driven as an inverter of RP: a late ring (RP still low in the window) pushes SP up,
* so SP > SN (the sign convention). Cs = cap_cmim to VSS, not reset; an rppd from each sample node to
* VCM sets the leak.
*
* PDEN low turns the enables off: SP and SN then see only the switches' floating inner nodes, and the
* leak holds them at VCM. The transconductors keep running into DM (0.35 mA at tt, steady).
* The switches are driven directly by pulse's final drivers: no logic sits in the window's path.
* SMP and SMPB each drive two 2 um NMOS and two 6 um PMOS gates (main and dummy switches): equal loads.
*
* Ports: VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN
.subckt ccspd VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN

* --- tap coupling: top plate (PLUS) on the gate side, bottom plate on the low-impedance ring side
xccp GP RP cap_cmim w=8.2u l=8.2u   ; 101 fF (about 100 fF): about 2:1 over the two gates, so 0.7 of the tap swing reaches them
xccn GN RN cap_cmim w=8.2u l=8.2u   ; matched to xccp
xrbp GP VCM VSS rppd w=0.5u l=96u   ; 50 kohm bias to VCM: high-pass at about 25 MHz, far below 1.6 GHz
xrbn GN VCM VSS rppd w=0.5u l=96u   ; matched to xrbp

* --- local inverter for the enables
xmeib PDENB PDEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum
xmeip PDENB PDEN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, 2x the NMOS

* --- SP leg (gate GP, from RP). Each transconductor's current is steered: to SP in the window (switch,
* then the enable), to DM in the hold (dummy switch). DM is shared by both legs: the legs' signal
* currents are equal and opposite there, so DM stays near VCM at low impedance, and the
* transconductors' drains sit at about the same voltage in window and hold: little charge is kicked
* back into the taps when the window opens and closes.
xmgnp DNP GP VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; gm about 1.8 mS at Vgs = 0.6 V (moderate inversion): sets Kpd with xmgpp
xmgpp DPP GP VDD12 VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u ; 1.5x the NMOS: equal current at 0.6 V, so the common mode barely moves
xmsnp SP SMP XNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; switch: about 0.3 kohm on (below 1/gm), small drain on SP
xmspp SP SMPB XPP VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 3x the NMOS switch: its source sits near 1 V (body effect), so its drive is weak
xmenp XNP PDEN DNP VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; enable, static: a third of the switch's resistance; off, SP sees only XNP
xmepp XPP PDENB DPP VDD12 sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; enable: the PMOS path's drop must stay below 0.2 V
xmdnp DM SMPB DNP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; dummy switch (hold), as xmsnp
xmdpp DM SMP DPP VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; dummy switch (hold), as xmspp
xcsp SP VSS cap_cmim w=5.6u l=5.6u  ; Cs 47 fF (about 50 fF): with switches, leak and the next stages the node stays within 65 fF
xrlp SP VCM VSS rppd w=0.5u l=119u  ; leak, about 61 kohm: tau = 3.9 ns with the node's 64 fF (3 to 5 ns over corners)

* --- SN leg (gate GN, from RN): a copy of the SP leg
xmgnn DNN GN VSS VSS sg13_lv_nmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u      ; matched to xmgnp
xmgpn DPN GN VDD12 VDD12 sg13_lv_pmos w=16.5u l=0.13u ng=1 as=5.61p ad=5.61p ps=33.68u pd=33.68u ; matched to xmgpp
xmsnn SN SMP XNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to xmsnp
xmspn SN SMPB XPN VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matched to xmspp
xmenn XNN PDEN DNN VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; matched to xmenp
xmepn XPN PDENB DPN VDD12 sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; matched to xmepp
xmdnn DM SMPB DNN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; matched to xmdnp
xmdpn DM SMP DPN VDD12 sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; matched to xmdpp
xcsn SN VSS cap_cmim w=5.6u l=5.6u  ; matched to xcsp
xrln SN VCM VSS rppd w=0.5u l=119u  ; matched to xrlp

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
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_DM DM VSS 3f
.ends ccspd
