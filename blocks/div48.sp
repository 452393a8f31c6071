* ------------------------------------------------------------------------------------------------
* div48.sp  CMOS divide by 4 to 8 on D4, 1.2 V
* ------------------------------------------------------------------------------------------------
* N = SEL + 4 for SEL = 0 to 4; codes above 4 act as 8. All flops are true single-phase-clock
* (TSPC) flops on D4's rising edge, so their storage is dynamic: D4 must run while DIV matters.
* Counter: a four-bit shift register x(t) -> q0 .. q3 whose new bit is x = not F, with
*   F = not s2 q1 (not s0 + q2) + q3 ((s1 + s2) not q0 + s2 q2)
*   taken straight from SEL. Per code F is q1, q1 q2, q1 + not q0 q3, q1 q2 + not q0 q3 and
*   q3 (not q0 + q2): one cycle of exactly N states with one 0 -> 1 step of x, which every other
*   state joins within five D4 cycles, after power-up or a code change alike. The flops invert,
*   so the stored bits alternate in sense: o0 = not q0, o1 = q1, o2 = not q2, o3 = q3.
* DIV: a fifth flop samples q0 and not q1 (NOR of o0 and o1), so DIV is high for one D4 cycle in
*   N. Its rising edge follows a D4 rising edge by one clock-to-Q plus two inverters. It drives the
*   logic (10 fF) and 50 um of wire.
* SEL is not synchronised, because the logic changes it only with a restart. An undecided sample
*   of x in xf0 after a change still passes a second flop (xfd) before DIV.
* No reset. A bench wanting a deterministic start sets .ic on each flop's output net (o0 to o3,
*   dq) low and on each flop's stage-2 node (x<inst>.xf*.y) high; see benches/blocks/div_tb.sp.
*   Without them, an operating point with D4 held high leaves the flops' inner nodes resting on
*   leakage: gmin stepping fails, and ngspice needs source stepping or its transient operating
*   point (doc/notes/div48-tspc.md).
* Dynamic nodes hold for half a D4 period at most: 1.25 ns at the slowest D4 (0.4 GHz).

* ---- flops ----
* TSPC flop, rising edge, Q = not D. Stage 1 follows D while CK is low; stage 2 precharges Y while
* CK is low and discharges it at the rising edge if X is high; stage 3 drives Q from Y while CK is
* high and floats while CK is low. The clocked devices are 1.8u wider in all than the speed needs,
* so that div48 still loads D4 with the 33 fF that cml2cmos's edges and duty were set for.
.subckt div48_tspc D CK Q VDD VSS
* stage 1: two-high PMOS stack 0.6u to match the 0.4u NMOS, the clocked one 1u for D4's load
xm1 pa D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 x CK pa VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 x D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* stage 2: strong discharge, so stage 3's dip on a held-high Q stays short; precharge 0.6u and
* clocked discharge 1.2u for D4's load
xm4 y CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm5 y x nb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* stage 3: drives two flops and the feedback gate (about 4 fF); clocked 1.2u for D4's load
xm7 Q y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 Q CK nc VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm9 nc y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends div48_tspc

* TSPC flop with a NOR2 input stage, Q = NOR(A, B) sampled. Stages 2 and 3 as div48_tspc.
.subckt div48_tspc_nor2 A B CK Q VDD VSS
* stage 1: three-high PMOS stack 0.8u
xm1a pa A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm1b pb B pa VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm2 x CK pb VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm3a x A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm3b x B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm4 y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm5 y x nb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm7 Q y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 Q CK nc VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm9 nc y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends div48_tspc_nor2

* ---- block ----
.subckt div48 VDD12 VSS D4 SEL2 SEL1 SEL0 DIV

* ---- SEL complements ----
* static, minimum size: SEL settles long before the count uses it
xis0n s0b SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis0p s0b SEL0 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xis2n s2b SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis2p s2b SEL2 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- counter ----
xf0 x D4 o0 VDD12 VSS div48_tspc
xf1 o0 D4 o1 VDD12 VSS div48_tspc
xf2 o1 D4 o2 VDD12 VSS div48_tspc
xf3 o2 D4 o3 VDD12 VSS div48_tspc
* q2 for the feedback gate: 0.5u/1u
xiqn q2 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqp q2 o2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- feedback gate ----
* x = not(s2b o1 (s0b + q2) + o3 ((SEL1 + SEL2) o0 + SEL2 q2)); NMOS 1u (at most three high),
* PMOS 2u (at most five high, four of them static SEL devices), so x settles well inside one D4
* cycle
xxna1 x s2b na1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxna2 na1 o1 na2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxna3 na2 s0b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxna4 na2 q2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb1 x o3 nb1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb2 nb1 SEL1 nb2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb3 nb1 SEL2 nb2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb4 nb2 o0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb5 nb1 SEL2 nb3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb6 nb3 q2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxpa1 pm s2b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpa2 pm o1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpa3 pa s0b VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpa4 pm q2 pa VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb1 x o3 pm VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb2 pb2 SEL1 pm VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb3 pb1 SEL2 pb2 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb4 pb1 o0 pm VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb5 x SEL2 pb1 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb6 x q2 pb1 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output ----
* dq = q0 and not q1 = NOR(o0, o1), sampled; low except for one cycle, so stage 3's dip on a
* held-high output never reaches DIV
xfd o0 o1 D4 dq VDD12 VSS div48_tspc_nor2
* two inverters: dq floats while D4 is low, so the first is small and local
xo1n dqb dq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1p dqb dq VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/2u: drives DIV (10 fF logic load plus wire) with 68 ps edges (10 to 90%, tt)
xo2n DIV dqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2p DIV dqb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- wire-load estimates ----
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (D4 across the five flops)
Cw_D4 D4 VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (to the logic)
Cw_DIV DIV VSS 5f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL2 SEL2 VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL1 SEL1 VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from the logic)
Cw_SEL0 SEL0 VSS 10f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (o0 to xf1, the output flop and the gate)
Cw_o0 o0 VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (q2 to both branches of the gate)
Cw_q2 q2 VSS 3f
.ends div48
