* ==================================================================================================
* pulse.sp  sampling-window shaper
* ==================================================================================================
*
* At REF's rising edge SMP opens a window (SMPB its complement) of 140, 160, 190, 225, 280 ps for
* SEL = 4, 3, 2, 1, 0. Codes 5 to 7 act as 4. STB rises 0.3 ns after the window closes. MID and LATE
* follow REF by about 1.2 and 2.3 ns.
*
* The window is NAND(R2, B). B falls after MB, which is pulled down through a data device on R2 and
* then one NMOS leaf for the selected code: code 4's straight to VSS, codes 0 to 3 behind SEL0 or SB0
* and gated by H1 or H0 (SEL2 low and SEL1 high or low). The leaf's strength sets the width. SEL2
* high turns H1 and H0 off, so codes 5 to 7 see the code 4 leaf alone. SMPB's side of the splitter
* has a transmission gate in place of an inverter. MID and LATE are rppd/cap_cmim delays, which hold
* over corners better than gate delays.

* --------------------------------------------------------------------------------------------------
* Local cells
* --------------------------------------------------------------------------------------------------
.subckt pulse_inv a y vdd vss wn=1u wp=2u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_inv

.subckt pulse_nand2 a b y vdd vss wn=2u wp=2u
xn1 y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_nand2

* transmission gate, always on: one inverter's delay in the splitter
.subckt pulse_tg a y on off vdd vss wn=1u wp=1u
xn y on a vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y off a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_tg

.subckt pulse_nor2 a b y vdd vss wn=0.5u wp=1u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 x a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y b x vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_nor2

* --------------------------------------------------------------------------------------------------
* Block
* --------------------------------------------------------------------------------------------------
.subckt pulse VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE

* input buffer
xi0 REF R1 VDD12 VSS pulse_inv wn=1u wp=2u        ; REF's load: 4 fF
xi1 R1 R2 VDD12 VSS pulse_inv wn=3u wp=6u         ; NAND input, data device and MID's RC

* SEL decode (static)
xs0 SEL0 SB0 VDD12 VSS pulse_inv wn=0.5u wp=1u    ; minimum
xh0 SEL2 SEL1 H0 VDD12 VSS pulse_nor2             ; codes 0 and 1
xh1 SEL2 H0 H1 VDD12 VSS pulse_nor2               ; codes 2 and 3

* window end
* Every leaf is minimum length. A long leaf spread code 0 about 6% more over corners than code 4,
* so code 0 gets its delay from a narrow leaf behind the weak xlb instead.
xnd MB R2 N0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; data device: wide, so the leaf sets the current
xpu MB R2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; restores MB after REF falls
xn4 N0 SEL2 VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u  ; code 4 leaf: 140 ps
xla N0 SEL0 TA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    ; codes 1 and 3
xlb N0 SB0 TB VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u    ; codes 0 and 2: weak, slows code 0
xn3 TA H1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u     ; code 3 leaf: 160 ps
xn1 TA H0 VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 as=0.129p ad=0.129p ps=1.44u pd=1.44u    ; code 1 leaf: 225 ps
xn2 TB H1 VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u     ; code 2 leaf: 190 ps, wide against xlb
xn0 TB H0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; code 0 leaf: 280 ps
xb1 MB B1 VDD12 VSS pulse_inv wn=1u wp=6u         ; skewed for MB's fall; most of MB's load
xb2 B1 B VDD12 VSS pulse_inv wn=3u wp=1u          ; skewed for B's fall into the NAND and STB

* window and phase splitter
xnw R2 B WB VDD12 VSS pulse_nand2 wn=4u wp=4u          ; WB low in the window; strong, so a 140 ps window keeps its shape
xsa WB NA VDD12 VSS pulse_inv wn=1.5u wp=3u            ; two-inverter side (to SMP)
xsb NA NB VDD12 VSS pulse_inv wn=2.3u wp=4u            ; fan-out 2.2 into xdp
xsg WB NT VDD12 VSS VDD12 VSS pulse_tg wn=2.5u wp=2.5u ; one inverter's delay
xsd NT ND VDD12 VSS pulse_inv wn=3.3u wp=5u            ; one-inverter side (to SMPB); NMOS sets SMPB's close against SMP's
xdp NB SMP VDD12 VSS pulse_inv wn=2.5u wp=6u           ; SMP driver: 2 x 2 um NMOS switch gates + wire, about 15 fF
xdn ND SMPB VDD12 VSS pulse_inv wn=5u wp=10u           ; SMPB driver: 2 x 6 um PMOS switch gates + wire, about 30 fF

* STB, five inversions after B
xq1 B Q1 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.41u     ; slow stages: long channel for delay
xq2 Q1 Q2 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.41u
xq3 Q2 Q3 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.41u
xq4 Q3 Q4 VDD12 VSS pulse_inv wn=1u wp=2u              ; fan-out 2 into the driver
xq5 Q4 STB VDD12 VSS pulse_inv wn=2u wp=4u             ; comparator clock, 30 fF

* MID: RC delay after REF
* R2 drives this RC as well as the window; its 6 um PMOS keeps R2's sag under 50 mV (tt).
xrm R2 MC VSS rppd w=0.5u l=19.9u                  ; 10.5 kohm: 0.69 RC = 0.73 ns, plus the gates
xcm MC VSS cap_cmim w=8.2u l=8.2u                  ; 100 fF
xmd1 MC M2 VDD12 VSS pulse_inv wn=0.5u wp=1u       ; threshold detector on the slow ramp
xmd2 M2 MID VDD12 VSS pulse_inv wn=1u wp=2u        ; MID driver: 10 fF and LATE's RC

* LATE: the same RC again, driven by MID
xrl MID LC VSS rppd w=0.5u l=18.2u                 ; 9.6 kohm: with MID's driver, 0.69 RC = 0.85 ns
xcl LC VSS cap_cmim w=8.2u l=8.2u                  ; 100 fF
xld1 LC L2 VDD12 VSS pulse_inv wn=0.5u wp=1u       ; threshold detector
xld2 L2 LATE VDD12 VSS pulse_inv wn=1u wp=2u       ; LATE driver: 10 fF

* wire loads
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_REF REF VSS 2f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um
Cw_R2 R2 VSS 4f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_MB MB VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_B B VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_SMP SMP VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_SMPB SMPB VSS 2f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um
Cw_STB STB VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um
Cw_MID MID VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um
Cw_LATE LATE VSS 5f
.ends pulse
