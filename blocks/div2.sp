* div2: master-slave CML divide-by-2 on npn13G2, rppd loads, 2.5 V domain.
* In:  CKP/CKN, CML top at VDD25 (0.25 to 0.45 V single-ended), from cmlbuf or the previous div2.
*      The clock is shifted down one Vbe by emitter followers to drive the lower (clock) level.
* Out: QP/QN = slave latch outputs, top at VDD25, swing = latch tail x 400 ohm:
*      0.42 V at 2.5 mA (IB = 50 uA), 0.25 V at 1.5 mA (IB = 30 uA); 0.47 and 0.30 V peak to peak
*      with the edges' overshoot. QP toggles on each rising CKP - CKN.
* Current: 50 x IB in all: two latch tails of 21 x IB and two clock followers of 4 x IB
*      (1.05 + 1.05 + 0.2 + 0.2 mA at IB = 50 uA), plus 3 x IB and the helper's 25 uA in the bias.
*      Every npn of the mirror runs at 2 x IB per Nx with 0.2 V of degeneration, so the ratio holds
*      at IB = 30 uA as at 50 uA (equal emitter density: no Vbe step).
* Start: a DC operating point is the balanced (metastable) state; a simulation needs an
*      asymmetry: benches/blocks/div_tb.sp kicks 5 fC into QP at 50 ps (.ic on a latch node made
*      the transient operating point fail there).
* Self-heating: every npn13G2 here runs with selft=0. With the kit's default (selft=1) ngspice 45
*      reports "temperature limiting function received NaN" and the chain's transients stall at
*      random times ("timestep too small", 7.5e-24 s, at an npn) whatever the method or step;
*      selft=0 clears it (a known fault of the kit's HBT model). The heating it leaves out is 1.6 to 4.7 K
*      per device (thermal nodes at tt), a few mV of Vbe. See doc/notes/div-selfheat-nan.md.
.subckt div2 VDD25 VSS CKP CKN QP QN IB
* --- bias mirror ---
* hv PMOS diode: 2 x 10u/1u, Vsg about 1.05 V at 50 uA (IB pin near 1.45 V)
xmpd IB IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv PMOS 1:2 copy (2 x IB) into the npn diode (drain near 1.75 V, Vsd 0.75 V: saturated)
xmpm nd IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* npn diode: 2 x IB in Nx=1 (100 uA per Nx, the density of every mirror output)
xqd nd nb ed VSS npn13G2 Nx=1 selft=0
* diode degeneration: 0.2 V at 100 uA, 2 kohm
xred ed VSS VSS rppd w=0.5u l=3.70u
* beta helper: the tails' base current (2.5 mA / beta) would otherwise be 16% of IB
xqh VDD25 nd nb VSS npn13G2 Nx=1 selft=0
* helper pull-down: about 25 uA at 1 V
xrh nb VSS VSS rppd w=0.5u l=81.5u
* tail-base decoupling, 15u x 15u (340 fF): the switching tails kick nb through their Cbc at 2 f
* (60 mV p-p without it); also rolls off the helper loop at nb
xcb nb VSS cap_cmim w=15u l=15u
* --- clock level shift: emitter followers, 4 x IB each ---
* followers Nx=1: small base load on the clock line; drive two clock-pair bases each
xqe1 VDD25 CKP ckp1 VSS npn13G2 Nx=1 selft=0
xqe2 VDD25 CKN ckn1 VSS npn13G2 Nx=1 selft=0
* follower sinks Nx=2 at 4 x IB (0.2 mA: 0.4 V of clock slews in 70 ps), 0.2 V on 1 kohm
xqs1 ckp1 nb es1 VSS npn13G2 Nx=2 selft=0
xrs1 es1 VSS VSS rppd w=1u l=3.598u
xqs2 ckn1 nb es2 VSS npn13G2 Nx=2 selft=0
xrs2 es2 VSS VSS rppd w=1u l=3.598u
* --- master latch: tracks (NOT slave) while CKP is high, holds while CKN is high ---
* tail 21 x IB in Nx=10 (105 uA per Nx), 0.2 V on 190 ohm: low degeneration, as the tail's
* collector sits two Vbe below VDD25 (about 0.7 V)
xqtm tm nb etm VSS npn13G2 Nx=10 selft=0
xretm etm VSS VSS rppd w=2u l=1.196u
* clock pair Nx=1 at 1 mA, near peak fT
xqcm1 mt ckp1 tm VSS npn13G2 Nx=1 selft=0
xqcm2 mh ckn1 tm VSS npn13G2 Nx=1 selft=0
* tracking pair, Nx=1: inverting feedback from the slave (QP high pulls MP low)
xqdm1 MP QP mt VSS npn13G2 Nx=1 selft=0
xqdm2 MN QN mt VSS npn13G2 Nx=1 selft=0
* hold pair, Nx=1, cross-coupled (loop gain I R / 2 Vt = 8 at 1.05 mA, 5 at 0.63 mA)
xqhm1 MP MN mh VSS npn13G2 Nx=1 selft=0
xqhm2 MN MP mh VSS npn13G2 Nx=1 selft=0
* loads 400 ohm: 0.42 V swing at 1.05 mA; w=3u for 0.35 mA/um
xrlm1 VDD25 MP VSS rppd w=3u l=4.355u
xrlm2 VDD25 MN VSS rppd w=3u l=4.355u
* --- slave latch: tracks the master while CKN is high, holds while CKP is high ---
* its outputs are the ports QP/QN (the next stage's input is a follower: small load)
xqts ts nb ets VSS npn13G2 Nx=10 selft=0
xrets ets VSS VSS rppd w=2u l=1.196u
xqcs1 st ckn1 ts VSS npn13G2 Nx=1 selft=0
xqcs2 sh ckp1 ts VSS npn13G2 Nx=1 selft=0
* tracking pair: QP follows MP
xqds1 QN MP st VSS npn13G2 Nx=1 selft=0
xqds2 QP MN st VSS npn13G2 Nx=1 selft=0
xqhs1 QP QN sh VSS npn13G2 Nx=1 selft=0
xqhs2 QN QP sh VSS npn13G2 Nx=1 selft=0
xrls1 VDD25 QP VSS rppd w=3u l=4.355u
xrls2 VDD25 QN VSS rppd w=3u l=4.355u
* --- wire loads ---
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (latch to latch)
Cw_MP MP VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (latch to latch)
Cw_MN MN VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (clock follower to both latches)
Cw_ckp1 ckp1 VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (clock follower to both latches)
Cw_ckn1 ckn1 VSS 2f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (to the next stage)
Cw_QP QP VSS 4f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (to the next stage)
Cw_QN QN VSS 4f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_IB IB VSS 10f
.ends div2
