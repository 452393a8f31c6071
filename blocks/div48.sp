* div48: CMOS divide by 4, 5, 6, 7, 8 for SEL = 0, 1, 2, 3, 4 (codes above 4 act as 8), 1.2 V, sg13_lv.
* Counter: a 3-bit down counter Q and a load flag LD, all static master-slave flip-flops on D4's
*   rising edge. LD = (Q == 1) one cycle late, so LD is high exactly while Q = 0; with LD high the
*   counter loads L = N - 1 (= SEL + 3), else Q counts down. Period N = L + 1 D4 cycles.
*   Critical path: flop -> NOR2 -> AOI22 -> AOI22 -> flop (bit 2); LD is a flop output (no decode
*   in the select path).
* DIV: LD buffered, high for one D4 cycle in N; its rising edge follows a D4 rising edge by one
*   clock-to-Q plus one inverter. Drives the logic (10 fF) and 50 um of wire.
* SEL: decoded to L by static gates, then two flip-flops on D4 per bit (synchroniser); a new code
*   takes effect at the next load after two D4 edges.
* No reset: every one of the 2^4 counter states reaches the count within 10 D4 cycles (Q counts down
*   to 1, sets LD, loads L; LD set with Q != 0 just loads early), and the synchroniser is valid after
*   two edges. A bench wanting a deterministic start sets .ic on each flop's slave node
*   (x<inst>.xf*.s1) and master node (x<inst>.xf*.m1); see benches/blocks/div_tb.sp.

* inverter used by the gates below: 0.5u/1u (about 2 fF of gate)
.subckt div48_inv A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div48_inv

* output buffer: 1u/2u, drives DIV (10 fF logic load plus wire) with about 25 ps edges
.subckt div48_buf A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div48_buf

* NOR2: series PMOS 2u for a pull-up near the inverter's
.subckt div48_nor2 A B Y VDD VSS
xmna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa pm A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb Y B pm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div48_nor2

* NOR3: series PMOS 3u
.subckt div48_nor3 A B C Y VDD VSS
xmna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc Y C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa p1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpb p2 B p1 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpc Y C p2 VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends div48_nor3

* NAND2: series NMOS 1u
.subckt div48_nand2 A B Y VDD VSS
xmna Y A nm VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb nm B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div48_nand2

* AOI22: Y = not(A1 A2 + B1 B2); NMOS 1u (two in series), PMOS 2u (two in series)
.subckt div48_aoi22 A1 A2 B1 B2 Y VDD VSS
xmna1 Y A1 na VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmna2 na A2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb1 Y B1 nb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb2 nb B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa1 pm A1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa2 pm A2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb1 Y B1 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb2 Y B2 pm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends div48_aoi22

* Static master-slave D flip-flop, rising edge; transmission gates with clocked keepers.
* Local clock inverters (ckb, cki) so each flop sees D4 as one inverter load.
* Q = D after the edge (Q drives the logic, 1u/2u); QB = not Q one inverter later.
.subckt div48_dff D CK Q QB VDD VSS
* local clocks 0.5u/1u: each drives four gates
xmc1n ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1p ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2n cki ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2p cki ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* master: transparent while CK is low; TG 0.5u/0.5u
xmt1n m1 ckb D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1p m1 cki D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1n m2 m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi1p m2 m1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* master keeper: m2 -> m1, on while CK is high; minimum 0.3u devices
xmk1p1 k1p m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1p2 m1 ckb k1p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1n2 m1 cki k1n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1n1 k1n m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slave: transparent while CK is high; TG 0.5u/0.5u
xmt2n s1 cki m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2p s1 ckb m2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqn Q s1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqp Q s1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slave keeper: Q -> s1, on while CK is low
xmk2p1 k2p Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2p2 s1 cki k2p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2n2 s1 ckb k2n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2n1 k2n Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbn QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends div48_dff

.subckt div48 VDD12 VSS D4 SEL2 SEL1 SEL0 DIV
* --- SEL decode: L = N - 1 = SEL + 3 for SEL <= 4, 7 above ---
*   l2 = s2 | s1 | s0,  l1 = s2 | XNOR(s1, s0),  l0 = s2 | not s0; the inverted forms are made here
xis0 SEL0 s0b VDD12 VSS div48_inv
xis1 SEL1 s1b VDD12 VSS div48_inv
xl2 SEL2 SEL1 SEL0 l2b VDD12 VSS div48_nor3
xx1 SEL1 s0b s1b SEL0 x1 VDD12 VSS div48_aoi22
* x1 = not(s1 s0b + s1b s0) = XNOR(s1, s0)
xl1 SEL2 x1 l1b VDD12 VSS div48_nor2
xl0 SEL2 s0b l0b VDD12 VSS div48_nor2
* --- synchroniser: two flops on D4 per bit; the second flop's QB is the true L bit ---
xfs20 l2b D4 l2m1 l2m1b VDD12 VSS div48_dff
xfs21 l2m1 D4 l2sb L2 VDD12 VSS div48_dff
xfs10 l1b D4 l1m1 l1m1b VDD12 VSS div48_dff
xfs11 l1m1 D4 l1sb L1 VDD12 VSS div48_dff
xfs00 l0b D4 l0m1 l0m1b VDD12 VSS div48_dff
xfs01 l0m1 D4 l0sb L0 VDD12 VSS div48_dff
* --- counter ---
* bit 0: D0 = LD ? L0 : not Q0. The flop stores not D0 (AOI output): its Q is q0b, its QB is q0
xa0 LD L0 LDB q0b n0 VDD12 VSS div48_aoi22
xf0 n0 D4 q0b q0 VDD12 VSS div48_dff
* bit 1: D1 = LD ? L1 : XNOR(q1, q0) (Q - 1 toggles bit 1 when q0 = 0)
xx1c q1 q0b q1b q0 e1 VDD12 VSS div48_aoi22
* e1 = not(q1 q0b + q1b q0) = XNOR(q1, q0)
xa1 LD L1 LDB e1 n1 VDD12 VSS div48_aoi22
xf1 n1 D4 q1b q1 VDD12 VSS div48_dff
* bit 2: D2 = LD ? L2 : q2 XOR (q1 = q0 = 0)
xb2 q0 q1 z VDD12 VSS div48_nor2
xb2b q0b q1b zb VDD12 VSS div48_nand2
xx2c q2 z q2b zb e2 VDD12 VSS div48_aoi22
* e2 = not(q2 z + q2b zb) = q2 XOR z
xa2 LD L2 LDB e2 n2 VDD12 VSS div48_aoi22
xf2 n2 D4 q2b q2 VDD12 VSS div48_dff
* load flag: LD <= (Q == 1) = q0 & not q1 & not q2
xld q0b q1 q2 dld VDD12 VSS div48_nor3
xfl dld D4 LD LDB VDD12 VSS div48_dff
* --- output ---
xob LDB DIV VDD12 VSS div48_buf
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (D4 across the ten flops)
Cw_D4 D4 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (to the logic)
Cw_DIV DIV VSS 5f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL2 SEL2 VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL1 SEL1 VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL0 SEL0 VSS 10f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (LD to the three bit muxes)
Cw_LD LD VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (LDB to the three bit muxes)
Cw_LDB LDB VSS 3f
.ends div48
