* Tarcs proportional path: gmprop's output current after a step of its input
* ------------------------------------------------------------------------------------------------
* gmstep.sp: gmprop's step response into the ring's CTRL network
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails) and gmstep.par (TRIM bits, step,
* time base); benches/model.py writes both. By hand: ngspice -b gmstep.sp beside them. Writes
* gmprop's sink against time (gmstep.txt).
*
* SP and SN are driven straight from VCM, with no leak resistor: in the loop the sample node itself
* is gmprop's input, its gates counted in the node's capacitance. CTRL is the ring's CTRL network
* (the level-shift npn diode and Rc) with the DAC's sink at mid-code as a fixed current, so the
* DAC's 63 cells stay out of this run.

.include "setup.sp"
.include "gmstep.par"

* ---- rails and static controls ----------------------------------------------------------------
vdd12  vdd12 0 {vdd}
vdd25  vdd25 0 {vdd25}
ven    en    0 {vdd}
vtrim3 trim3 0 {vdd * trim3}
vtrim2 trim2 0 {vdd * trim2}
vtrim1 trim1 0 {vdd * trim1}
vtrim0 trim0 0 {vdd * trim0}

* ---- bias; the outputs that no block here takes, into their loads' levels ---------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vldac ibdac  0 0.6
vlcmp ibcmp  0 0.6
vlrng ibring 0 1.5
vlbfd ibbufd 0 1.5
vlbfo ibbufo 0 1.5
vldv1 ibdv1  0 1.5
vldv2 ibdv2  0 1.5
vlc2c ibc2c  0 1.5
vldrv ibdrv  0 1.5
Cw_vcm vcm 0 20f

* ---- SP - SN: a step of vstep at tjump, centred on zero ----------------------------------------
vdn  vdn 0 pwl(0 {-vstep/2} {tjump} {-vstep/2} {tjump + 20p} {vstep/2})
esp  sp  vcm vdn 0 0.5
esn  sn  vcm vdn 0 -0.5

* ---- gmprop into CTRL through a 0 V probe -----------------------------------------------------
xgm   vdd12 vdd25 0 sp sn trim3 trim2 trim1 trim0 ibgm cgm gmprop
vpgm  ctrl cgm 0
xqcd  vdd25 vdd25 ncd 0 npn13G2 Nx=1 m=3 selft=0
xrc   ncd ctrl 0 rppd w=1u l=7.7u
idac  ctrl 0 136u
Cw_ctrl ctrl 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
save vdn vpgm#branch
tran $&tstep $&tstop 0 $&tstep
let isink = i(vpgm)
let vdiff = v(vdn)
wrdata gmstep.txt vdiff isink
rusage time
.endc
.end
