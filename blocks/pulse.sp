* pulse: sampling-window shaper (Tarcs, D1).
*
* At REF's rising edge: SMP (active high) and SMPB (its complement) for a window of 140, 160, 190, 225,
* 280 ps at SEL = 4, 3, 2, 1, 0 (codes 5 to 7 act as 4); STB rising 0.3 ns after the window ends (it
* falls again about 0.3 ns after REF falls); MID and LATE, copies of REF delayed by about 1 ns each
* (rppd/cap_cmim RC delays, which hold their value over corners better than gate delays).
*
* Window: WB = NAND(A, B). A is REF through a start path (a tri-state inverter and one inverter); B is
* REF through one of five inverter pairs (one per SEL code), a tri-state-inverter mux (MB) and two
* inverters. The start path's mux is a copy of the end path's (one enabled tri-state inverter and four
* disabled ones on the same node), so the mux's own delay cancels: the width is the selected pair's
* delay plus one inverter. The pairs differ in one PMOS length each (see below).
* SMP and SMPB come from a phase splitter (two inverters / transmission gate plus one inverter) whose
* outputs NB and ND are aligned by a weak cross-coupled pair, then by one driver each sized to its
* load in ccspd (SMP: two 2 um NMOS switches; SMPB: two 6 um PMOS switches).
*
* Ports: VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE

* ---------------------------------------------------------------- local cells (pulse_ prefix)
.subckt pulse_inv a y vdd vss wn=1u wp=2u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_inv

* tri-state inverter: data devices at the rails, enable devices at the output
.subckt pulse_tsinv a en enb y vdd vss wn=1u wp=2u
xn1 x1 a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 y en x1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 x2 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y enb x2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_tsinv

.subckt pulse_nand2 a b y vdd vss wn=2u wp=2u
xn1 y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_nand2

.subckt pulse_nor3 a b c y vdd vss wn=0.5u wp=1.5u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xn3 y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp1 x1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp2 x2 b x1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xp3 y c x2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_nor3

* always-on transmission gate: the splitter's delay match for one inverter
.subckt pulse_tg a y vdd vss wn=1u wp=1u
xn y vdd a vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y vss a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends pulse_tg

* ---------------------------------------------------------------- the block
.subckt pulse VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE

* --- input buffer
xi0 REF R1 VDD12 VSS pulse_inv wn=1u wp=2u     ; REF's load: 4 fF
xi1 R1 R2 VDD12 VSS pulse_inv wn=3u wp=6u      ; drives the start mux and the five branch inputs (14 um of gate)

* --- SEL decode (static): one-hot E0..E4 and complements
xdb2 SEL2 SB2 VDD12 VSS pulse_inv wn=0.5u wp=1u   ; static: minimum
xdb1 SEL1 SB1 VDD12 VSS pulse_inv wn=0.5u wp=1u   ; static: minimum
xdb0 SEL0 SB0 VDD12 VSS pulse_inv wn=0.5u wp=1u   ; static: minimum
xe0 SEL2 SEL1 SEL0 E0 VDD12 VSS pulse_nor3        ; code 0
xe1 SEL2 SEL1 SB0 E1 VDD12 VSS pulse_nor3         ; code 1
xe2 SEL2 SB1 SEL0 E2 VDD12 VSS pulse_nor3         ; code 2
xe3 SEL2 SB1 SB0 E3 VDD12 VSS pulse_nor3          ; code 3
xe4 SB2 E4 VDD12 VSS pulse_inv wn=0.5u wp=1u      ; codes 4 to 7
xeb0 E0 EB0 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; static: minimum
xeb1 E1 EB1 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; static: minimum
xeb2 E2 EB2 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; static: minimum
xeb3 E3 EB3 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; static: minimum
xeb4 E4 EB4 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; static: minimum

* --- start path: a copy of the end path's mux (one tri-state on, four off) then one inverter
xtss R2 VDD12 VSS MA VDD12 VSS pulse_tsinv wn=2u wp=4u   ; as the end mux's enabled input (stacked 2u/4u: 1u/2u strength)
xtsd1 VSS VSS VDD12 MA VDD12 VSS pulse_tsinv wn=2u wp=4u  ; dummy (off): MA's load equals MB's
xtsd2 VSS VSS VDD12 MA VDD12 VSS pulse_tsinv wn=2u wp=4u  ; dummy (off)
xtsd3 VSS VSS VDD12 MA VDD12 VSS pulse_tsinv wn=2u wp=4u  ; dummy (off)
xtsd4 VSS VSS VDD12 MA VDD12 VSS pulse_tsinv wn=2u wp=4u  ; dummy (off)
xis MA A VDD12 VSS pulse_inv wn=2u wp=4u                 ; MA back to REF's polarity for the NAND (fan-out 1.3)
xim MA M0 VDD12 VSS pulse_inv wn=1u wp=2u                ; MID path start and RC driver (2.5 kohm); matches xit's load on MB

* --- end path: one inverter pair per tap from R2. The pairs differ only in their
* second PMOS's length (it sets the rising edge that ends the window), so the five widths are set
* independently of one another (a serial chain of pairs can't step by 20 ps).
xb4a R2 Y4 VDD12 VSS pulse_inv wn=1u wp=2u       ; SEL 4 branch: the fastest pair, 140 ps
xb4n T4 Y4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4p T4 Y4 VDD12 VDD12 sg13_lv_pmos w=1u l=0.145u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; length for 140 ps
xb3a R2 Y3 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; SEL 3 branch: +20 ps
xb3n T3 Y3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3p T3 Y3 VDD12 VDD12 sg13_lv_pmos w=1u l=0.145u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; length for +20 ps (first stage half of SEL 4's)
xb2a R2 Y2 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; SEL 2 branch: +50 ps
xb2n T2 Y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2p T2 Y2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.194u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; length for +50 ps
xb1a R2 Y1 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; SEL 1 branch: +85 ps
xb1n T1 Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1p T1 Y1 VDD12 VDD12 sg13_lv_pmos w=1u l=0.264u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; length for +85 ps
xb0a R2 Y0 VDD12 VSS pulse_inv wn=0.5u wp=1u     ; SEL 0 branch: +140 ps
xb0n T0 Y0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0p T0 Y0 VDD12 VDD12 sg13_lv_pmos w=1u l=0.378u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; length for +140 ps
xm4 T4 E4 EB4 MB VDD12 VSS pulse_tsinv wn=2u wp=4u   ; SEL = 4 (and 5 to 7)
xm3 T3 E3 EB3 MB VDD12 VSS pulse_tsinv wn=2u wp=4u   ; SEL = 3
xm2 T2 E2 EB2 MB VDD12 VSS pulse_tsinv wn=2u wp=4u   ; SEL = 2
xm1 T1 E1 EB1 MB VDD12 VSS pulse_tsinv wn=2u wp=4u   ; SEL = 1
xm0 T0 E0 EB0 MB VDD12 VSS pulse_tsinv wn=2u wp=4u   ; SEL = 0
xit MB Q0 VDD12 VSS pulse_inv wn=1u wp=2u            ; STB path start; matches xim's load on MA
xbb1 MB MB1 VDD12 VSS pulse_inv wn=2u wp=4u          ; end path: MB buffered twice (sharp edge into the NAND); matches xis's load on MA
xbb2 MB1 B VDD12 VSS pulse_inv wn=2u wp=4u           ; B falls at the window's end

* --- window and phase splitter
xnw A B WB VDD12 VSS pulse_nand2 wn=4u wp=4u        ; WB low in the window; strong, so a 140 ps window keeps its shape
xsa WB NA VDD12 VSS pulse_inv wn=1.5u wp=3u          ; two-inverter side (to SMP)
xsb NA NB VDD12 VSS pulse_inv wn=2u wp=4u            ; fan-out 2.3 into xdp
xsg WB NT VDD12 VSS pulse_tg wn=2u wp=2u             ; transmission gate: one inverter's delay
xsd NT ND VDD12 VSS pulse_inv wn=2.5u wp=5u          ; one-inverter side (to SMPB); fan-out 2.5 into xdn
xk1 NB ND VDD12 VSS pulse_inv wn=0.3u wp=0.6u        ; weak cross-coupled pair (1/7 of xsb, xsd): pulls NB and ND together
xk2 ND NB VDD12 VSS pulse_inv wn=0.3u wp=0.6u
xdp NB SMP VDD12 VSS pulse_inv wn=2.5u wp=6u           ; SMP driver: 2 x 2 um NMOS switch gates + wire, about 15 fF
xdn ND SMPB VDD12 VSS pulse_inv wn=4u wp=10u         ; SMPB driver: 2 x 6 um PMOS switch gates + wire, about 30 fF

* --- STB: 0.3 ns after the window's end (MB falling), six inversions
xq1 Q0 Q1 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.375u   ; slow stages: long channel for delay
xq2 Q1 Q2 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.375u
xq3 Q2 Q3 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.375u
xq4 Q3 Q4 VDD12 VSS pulse_inv wn=0.5u wp=1u l=0.375u
xq5 Q4 Q5 VDD12 VSS pulse_inv wn=1u wp=2u            ; fan-out 2 into the driver
xq6 Q5 STB VDD12 VSS pulse_inv wn=2u wp=4u           ; STB driver: comparator clock, 30 fF

* --- MID: RC delay of about 1 ns after REF
xrm M0 MC VSS rppd w=0.5u l=13.2u                    ; 7 kohm: with the driver's 2.5 kohm, 0.69 RC = 0.7 ns, plus 0.4 ns of gates
xcm MC VSS cap_cmim w=8.2u l=8.2u                    ; 100 fF
xmd1 MC M2 VDD12 VSS pulse_inv wn=0.5u wp=1u         ; threshold detector on the slow ramp
xmd2 M2 MID VDD12 VSS pulse_inv wn=1u wp=2u          ; MID driver: 10 fF
* --- LATE: the same RC again after MID
xld0 M2 M3 VDD12 VSS pulse_inv wn=1u wp=2u           ; LATE's RC driver (2.5 kohm), separate from MID's driver
xrl M3 LC VSS rppd w=0.5u l=19u                      ; 10 kohm: with the driver's 2.5 kohm, 0.69 RC = 0.9 ns
xcl LC VSS cap_cmim w=8.2u l=8.2u                    ; 100 fF
xld1 LC L2 VDD12 VSS pulse_inv wn=0.5u wp=1u         ; threshold detector
xld2 L2 LATE VDD12 VSS pulse_inv wn=1u wp=2u         ; LATE driver: 10 fF

* --- wire loads
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_REF REF VSS 2f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um
Cw_R2 R2 VSS 4f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_MA MA VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_MB MB VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_B B VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_A A VSS 2f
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
