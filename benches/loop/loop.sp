* Tarcs loop at N = 32 (3.2 GHz) from preset codes
* ------------------------------------------------------------------------------------------------
* loop.sp: the whole loop, one run of the loop bench
* ------------------------------------------------------------------------------------------------
* benches/loop.py writes the five includes into the run folder; with them there, the deck runs by
* hand (ngspice -b loop.sp). setup.sp holds the corner's models, the blocks and the top level (with
* the stand-ins that the run names), params.sp the run's numbers, logic.sp the integral path in
* d_cosim, its bridges, its start-state hold and the DAC cells it drives, nodeset.sp the ring deck's
* operating point for the blocks that both decks share, and state.sp the slow nodes' start values
* (.ic) with a measure of each at t = 0 and over the run's last 4 ns.
*
* Maximum step (tstep in params.sp), fixed by deck and corner; a stop fails the run:
*   run                            tt        ss_hot    ff_cold   smallest step stopped at
*   slow, preset, slice,
*   transistors (every block)      5 ps      5 ps      5 ps      6.25 ps at tt
*   settle (ring side fitted)      6.25 ps   6.25 ps   6.25 ps   none seen
*   spur (every block)             1.5625 ps 1.5625 ps 1.5625 ps none seen

.include setup.sp
.include params.sp
.include logic.sp
.include nodeset.sp
.include state.sp

* supplies
vdd12 vdd12 0 {vdd}
vdd25 vdd25 0 {vdd25}
ven   en    0 {vdd}

* reference: 100 MHz from a 50 ohm source, 200 ps 10-90% edges (250 ps 0-100%). It sits at its mean
* until the first edge, as a clock that has been running would hold refrx's coupling capacitor;
* from 0 V the receiver's delay drifts by 100 ps over the first 300 ns.
vrefsrc refsrc  0      pulse(0 {vdd} {tref0} 250p 250p {tref/2 - 250p} {tref})
vrefdc  refsrc2 refsrc pwl(0 {vdd/2} {tref0} {vdd/2} {tref0 + 250p} 0)
rrefsrc refsrc2 refin  50

* static controls: N = 32 (SEL = 4), the trim, the band
vsel2  sel2  0 {vdd}
vsel1  sel1  0 0
vsel0  sel0  0 0
vtrim3 trim3 0 {vdd * trim3}
vtrim2 trim2 0 {vdd * trim2}
vtrim1 trim1 0 {vdd * trim1}
vtrim0 trim0 0 {vdd * trim0}
vb5    b5    0 {vdd * band5}
vb4    b4    0 {vdd * band4}
vb3    b3    0 {vdd * band3}
vb2    b2    0 {vdd * band2}
vb1    b1    0 {vdd * band1}
vb0    b0    0 {vdd * band0}

* the sequencer's outputs in this run
vpden  pden  0 pwl(0 0 {tpden} 0 {tpden + 50p} {vdd * pden})
vrcbyp rcbyp 0 {vdd * rcbyp}

* pad load: 100 ohm differential and 1 pF of package a side
rload padp padn 100
cpkp  padp 0 1p
cpkn  padn 0 1p

xtop vdd12 vdd25 0 refin en pden rcbyp sel2 sel1 sel0 trim3 trim2 trim1 trim0
+ b5 b4 b3 b2 b1 b0
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ref mid late dec div padp padn tarcs

.tran {tstep} {tstop} 0 {tstep}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* KLU: the same waveforms as Sparse 1.3 to 1e-8 V on 20 ns of the transistor run at ss_hot, 12%
* less CPU (doc/notes/loop-idac-merge.md)
option numdgt=12 klu
run
let ring = v(xtop.p1) - v(xtop.n1)
let sdiff = v(xtop.sp) - v(xtop.sn)
let pad = v(padp) - v(padn)
let isink = -i(v.xtop.vsink)
let i12 = -i(vdd12)
let i25 = -i(vdd25)
wrdata loop.dat v(refin) v(ref) ring v(div) v(dec) sdiff pad isink v(xtop.ctrl) v(xtop.xidac.xcore.g2) v(xtop.smp) v(xtop.p1) i12 i25 v(code) v(outside) v(startdev)
* every node at the run's end: the op run's one step gives the later runs their nodeset
wrnodev nodes.ic
* state.sp's measures would make batch mode run the transient again after this block
quit
.endc

.end
