* ------------------------------------------------------------------------------------------------
* div48.sp  CMOS divide by 4 to 8 on D4, 1.2 V
* ------------------------------------------------------------------------------------------------
* N = SEL + 4 for SEL = 0 to 4; codes above 4 act as 8. All flops are true single-phase-clock
* (TSPC) flops on D4's rising edge, so their storage is dynamic: D4 must run while DIV matters.
* Counter: a four-bit shift register x(t) -> q0 .. q3 whose new bit is
*   x = not(e1 q1 + e3 q3 + q2 (e2 + e3 not q0))
*   with e1 for N = 4 to 6, e2 for N = 5 to 7, e3 for N = 6 to 8. Each N has one cycle of exactly
*   N states with one 0 -> 1 step of x, and every other state falls into it within three clocks.
*   The flops invert, so the stored bits alternate in sense: o0 = not q0, o1 = q1, o2 = not q2,
*   o3 = q3.
* DIV: a fifth flop samples q0 and not q1 (NOR of o0 and o1), so DIV is high for one D4 cycle in
*   N. Its rising edge follows a D4 rising edge by one clock-to-Q plus two inverters. It drives the
*   logic (10 fF) and 50 um of wire.
* SEL: decoded to e1, e2, e3 by static gates and the first flops' input stages, then two flops on
*   D4 per enable (synchroniser). A new code takes effect two D4 edges after it arrives.
* No reset: the synchroniser is valid after two edges, and any counter state then reaches the
*   count within three more, so DIV is periodic within five D4 cycles of power-up or a code change.
*   A bench wanting a deterministic start sets .ic on each flop's output net (o0 to o3, dq, and
*   e1a to e3a, e1 to e3) and on each flop's stage-2 node (x<inst>.xf*.y, high); see
*   benches/blocks/div_tb.sp. Without them, an operating point with D4 held high leaves the
*   flops' inner nodes resting on leakage: gmin stepping fails, and ngspice needs source stepping
*   or its transient operating point (doc/notes/div48-tspc.md).
* Dynamic nodes hold for half a D4 period at most: 1.25 ns at the slowest D4 (0.4 GHz).

* ---- flops ----
* TSPC flop, rising edge, Q = not D. Stage 1 follows D while CK is low; stage 2 precharges Y while
* CK is low and discharges it at the rising edge if X is high; stage 3 drives Q from Y while CK is
* high and floats while CK is low.
.subckt div48_tspc D CK Q VDD VSS
* stage 1: two-high PMOS stack 0.6u to match the 0.4u NMOS
xm1 pa D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 x CK pa VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm3 x D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* stage 2: strong discharge, so stage 3's dip on a held-high Q stays short
xm4 y CK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm5 y x nb VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stage 3: drives two flops and the feedback gate (about 4 fF)
xm7 Q y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 Q CK nc VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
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

* Synchroniser flop: div48_tspc at minimum width. Its input changes only with SEL, and every
* clocked device here loads D4.
.subckt div48_sync D CK Q VDD VSS
xm1 pa D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 x CK pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 y CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 y x nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output 0.5u: drives two gates of the feedback gate (about 3 fF)
xm7 Q y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 Q CK nc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 nc y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends div48_sync

* Synchroniser flop with a NOR2 input stage, Q = NOR(A, B) sampled; minimum width.
.subckt div48_sync_nor2 A B CK Q VDD VSS
xm1a pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1b pb B pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 x CK pb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3a x A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3b x B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 y CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 y x nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm7 Q y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 Q CK nc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 nc y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends div48_sync_nor2

* Synchroniser flop with an AOI21 input stage, Q = not(A (B + C)) sampled; minimum width.
.subckt div48_sync_aoi21 A B C CK Q VDD VSS
xm1a pa A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1b pb B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1c pa C pb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 x CK pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3a x A na VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3b na B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3c na C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 y CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 y x nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 nb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm7 Q y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 Q CK nc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9 nc y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends div48_sync_aoi21

* ---- block ----
.subckt div48 VDD12 VSS D4 SEL2 SEL1 SEL0 DIV

* ---- SEL decode ----
*   e1 = not(s2 + s1 s0) (codes 0 to 2), e2 = not s2 (s1 + s0) (codes 1 to 3), e3 = s2 + s1 (codes 2
*   and up); codes above 4 give e3 alone, as code 4 does
* static, minimum size: SEL settles long before the synchroniser samples it
xis2n s2b SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis2p s2b SEL2 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1na e1d SEL1 nd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1nb nd SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1nc e1d SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1pa pd SEL1 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1pb pd SEL0 VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1pc e1d SEL2 pd VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- synchroniser: two flops on D4 per enable ----
* each first flop inverts its decode (e1a = not e1, e2a = not e2, e3a = not e3); the second restores it
xfs1a e1d D4 e1a VDD12 VSS div48_sync
xfs1b e1a D4 e1 VDD12 VSS div48_sync
xfs2a s2b SEL1 SEL0 D4 e2a VDD12 VSS div48_sync_aoi21
xfs2b e2a D4 e2 VDD12 VSS div48_sync
xfs3a SEL2 SEL1 D4 e3a VDD12 VSS div48_sync_nor2
xfs3b e3a D4 e3 VDD12 VSS div48_sync

* ---- counter ----
xf0 x D4 o0 VDD12 VSS div48_tspc
xf1 o0 D4 o1 VDD12 VSS div48_tspc
xf2 o1 D4 o2 VDD12 VSS div48_tspc
xf3 o2 D4 o3 VDD12 VSS div48_tspc
* q2 for the feedback gate: 0.5u/1u
xiqn q2 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqp q2 o2 VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- feedback gate ----
* x = not(e1 o1 + e3 o3 + q2 (e2 + e3 o0)); NMOS 1u (at most three high), PMOS 2u (at most
* four high), so the rise keeps up with the fall into xf0's small input
xxna1 x e1 na1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxna2 na1 o1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb1 x e3 nb1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnb2 nb1 o3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnc1 x q2 nc1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnc2 nc1 e2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnc3 nc1 e3 nc3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxnc4 nc3 o0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xxpa1 pa e1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpa2 pa o1 VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb1 pb e3 pa VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpb2 pb o3 pa VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpc1 x q2 pb VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpc2 pc e2 pb VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpc3 x e3 pc VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxpc4 x o0 pc VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- output ----
* dq = q0 and not q1 = NOR(o0, o1), sampled; low except for one cycle, so stage 3's dip on a
* held-high output never reaches DIV
xfd o0 o1 D4 dq VDD12 VSS div48_tspc_nor2
* two inverters: dq floats while D4 is low, so the first is small and local
xo1n dqb dq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1p dqb dq VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/2u: drives DIV (10 fF logic load plus wire) with about 25 ps edges
xo2n DIV dqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2p DIV dqb VDD12 VDD12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- wire-load estimates ----
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um (D4 across the eleven flops)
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
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um (e3 from the synchroniser to the gate)
Cw_e3 e3 VSS 3f
.ends div48
