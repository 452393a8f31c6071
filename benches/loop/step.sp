* Tarcs loop at N = 32 (3.2 GHz) in lock, reference edge step
* ------------------------------------------------------------------------------------------------
* step.sp: the whole loop under a reference phase step
* ------------------------------------------------------------------------------------------------
* The loop bench's step run (benches/loop.py, Loop.step_run): the bench copies this deck into the run folder as loop.sp and writes its five includes beside it
* (state.sp starts the slow nodes at the preset's final values), with step.sp holding the step's
* size and first edge; the deck then runs by hand. Its maximum step is the whole deck's, fixed by
* corner in benches/loop.py (STEP): 5 ps at tt, ss_hot and ff_cold, 0.8 of the 6.25 ps at which the
* whole deck stopped at tt.

.include setup.sp
.include params.sp
.include logic.sp
.include nodeset.sp
.include state.sp
.include step.sp

* supplies
vdd12 vdd12 0 {vdd}
vdd25 vdd25 0 {vdd25}
ven   en    0 {vdd}

* reference: 100 MHz from a 50 ohm source, 200 ps 10-90% edges, held at its mean until the first
* edge as in the loop bench. Every edge from edge dedge on (the first is edge 1) comes dref later.
* The switch from the nominal train to the delayed one falls in the low half of the cycle before,
* where both are at 0 V.
vrefa   refa    0      pulse(0 {vdd} {tref0} 250p 250p {tref/2 - 250p} {tref})
vrefb   refb    0      pulse(0 {vdd} {tref0 + dref} 250p 250p {tref/2 - 250p} {tref})
brefsrc refsrc  0      v = time < {tref0 + (dedge - 1.25) * tref} ? v(refa) : v(refb)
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
* state.sp's measures would make batch mode run the transient again after this block
quit
.endc

.end
