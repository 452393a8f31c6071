* Tarcs start-up: bias, ring and dividers with the rails ramped in either order
* ------------------------------------------------------------------------------------------------
* start.sp: time from the rails to DIV's first edges, and the ring-to-DIV delay
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails) and start.par (band, code, oscillate,
* order, ramp, arm, time base); benches/model.py writes both. By hand: ngspice -b start.sp beside
* them. Writes start.txt (rails, bias outputs, ring tap, divider outputs, DIV against time).
*
* The ring with its bands, idac at the code, gmprop at zero input, the detector (off) and the
* driver's buffer, driver and pads on its taps, the divider chain to DIV at SEL 0 (N = 16, the
* shortest DIV period). EN and the logic's levels (band, code, SEL, TRIM) follow VDD12 behind
* 1 kohm. Two kinds of run:
*   oscillate = 0  the rails ramp in either order (order = 0: VDD12 first), each over ramp, and the bias
*             settles (VCM alone takes 25 ns a time constant). 1 ohm across each stage's outputs
*             holds the ring balanced, where it carries no current, so the run takes long steps:
*             left alone, round-off starts the ring after a few hundred ns and the long steps
*             then stop the run.
*   oscillate = 1  the rails are up from the start and the bias settled; 1 uA across stage 1 (0.3 mV over
*             its 300 ohm loads, about their thermal noise) unbalances the ring, which a noiseless
*             run would leave at rest. The run stops at the first DIV rising edge after arm (DIV
*             high while a 100 ps delayed copy is still low), or at tstop.
* The ring's own start-up through 200 ns of settling bias would cost ten times the model bench's
* budget, so the two are run apart and added.

.include "setup.sp"
.include "start.par"

* ---- rails in either order, or up from the start ---------------------------------------------------------------------
vdd12  vdd12 0 pwl(0 {vdd*oscillate} {ramp*order + 1p} {vdd*oscillate} {ramp*(order + 1)} {vdd})
vdd25  vdd25 0 pwl(0 {vdd25*oscillate} {ramp*(1 - order) + 1p} {vdd25*oscillate} {ramp*(2 - order)} {vdd25})
ben    end   0 v = v(vdd12)
ren    end   en 1k
brcb   rcbd  0 v = v(vdd12)
rrcb   rcbd  rcbyp 1k
vpden  pden  0 0
vsmp   smp   0 0
bsmpb  smpbd 0 v = v(vdd12)
rsmpb  smpbd smpb 1k
btr    trd   0 v = v(vdd12)
rtrim3 trd   trim3 1k
rtrim0 trd   trim0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rsel2  sel2  0 1k
rsel1  sel1  0 1k
rsel0  sel0  0 1k

* ---- band and DAC code, the logic's levels behind 1 kohm ----------------------------------------
vband  bandv  0 {band}
vcode  codev  0 {code}
bb5    b5d    0 v = v(vdd12) * (floor(v(bandv) / 32 + 0.01) - 2 * floor(v(bandv) / 64 + 0.01))
bb4    b4d    0 v = v(vdd12) * (floor(v(bandv) / 16 + 0.01) - 2 * floor(v(bandv) / 32 + 0.01))
bb3    b3d    0 v = v(vdd12) * (floor(v(bandv) / 8 + 0.01) - 2 * floor(v(bandv) / 16 + 0.01))
bb2    b2d    0 v = v(vdd12) * (floor(v(bandv) / 4 + 0.01) - 2 * floor(v(bandv) / 8 + 0.01))
bb1    b1d    0 v = v(vdd12) * (floor(v(bandv) / 2 + 0.01) - 2 * floor(v(bandv) / 4 + 0.01))
bb0    b0d    0 v = v(vdd12) * (floor(v(bandv) + 0.01) - 2 * floor(v(bandv) / 2 + 0.01))
rb5    b5d    b5    1k
rb4    b4d    b4    1k
rb3    b3d    b3    1k
rb2    b2d    b2    1k
rb1    b1d    b1    1k
rb0    b0d    b0    1k

* ---- bias and control path: gmprop at zero input, idac at the code -------------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibcmp ibcmp 0 0.6
xgm vdd12 vdd25 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl gmprop
* idac as its own core and cells, the 63 cells in six groups of m = 1, 2, 4, 8, 16 and 32 instances
* of idac_cell: code k turns on the groups of its binary digits. Every cell of a group shares every
* terminal voltage, and the deck has no mismatch, so this is idac at code k to 1 part in 1e8 (op at
* ss_hot, code 20), for 18 PSP devices in place of 189 (doc/notes/loop-idac-merge.md). Each group's
* input comes through 1 kohm / m, one logic driver a cell.
xidac vdd12 0 ibdac rcbyp ctrl xidac_vpb xidac_vr xidac_x idac_core
xidacg0 vdd12 0 xidac_vpb xidac_vr xidac_x tg0 idac_cell m=1
xidacg1 vdd12 0 xidac_vpb xidac_vr xidac_x tg1 idac_cell m=2
xidacg2 vdd12 0 xidac_vpb xidac_vr xidac_x tg2 idac_cell m=4
xidacg3 vdd12 0 xidac_vpb xidac_vr xidac_x tg3 idac_cell m=8
xidacg4 vdd12 0 xidac_vpb xidac_vr xidac_x tg4 idac_cell m=16
xidacg5 vdd12 0 xidac_vpb xidac_vr xidac_x tg5 idac_cell m=32
* binary digits of the code rounded as the thermometer rounds it (cell i on above i + 0.5)
bg0   tg0d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499)) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 2))
bg1   tg1d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499) / 2) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 4))
bg2   tg2d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499) / 4) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 8))
bg3   tg3d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499) / 8) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 16))
bg4   tg4d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499) / 16) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 32))
bg5   tg5d 0 v = v(vdd12) * (floor((min(max(v(codev), 0), 63) + 0.499) / 32) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 64))
rg0   tg0d  tg0  1k
rg1   tg1d  tg1  500
rg2   tg2d  tg2  250
rg3   tg3d  tg3  125
rg4   tg4d  tg4  62.5
rg5   tg5d  tg5  31.25

* ---- ring and its bands ----------------------------------------------------------------------
xring vdd25 0 ctrl ibring p1 n1 p2 n2 p3 n3 ring
xlshv vdd12 vdd25 0 b5 b4 b3 b2 b1 b0 bh5 bh4 bh3 bh2 bh1 bh0 lshv
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- taps: detector, divider chain to DIV, driver ------------------------------------------------
xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn ccspd
xbufd vdd25 0 p2 n2 bdp bdn ibbufd cmlbuf
xdv1 vdd25 0 bdp bdn q1p q1n ibdv1 div2
xdv2 vdd25 0 q1p q1n q2p q2n ibdv2 div2
xc2c vdd25 vdd12 0 q2p q2n d4 ibc2c cml2cmos
xdiv48 vdd12 0 d4 sel2 sel1 sel0 div div48
xbufo vdd25 0 p3 n3 bop bon ibbufo cmlbuf
xdrv vdd25 0 bop bon padp padn ibdrv drv
rload padp padn 100
cpadp padp 0 1p
cpadn padn 0 1p
* the logic's DIV input
cdiv div 0 10f

* ---- wire-load estimates between blocks, as in blocks/tarcs.sp ------------------------------
Cw_ctrl ctrl 0 15f
Cw_vcm vcm 0 20f
Cw_p1 p1 0 3f
Cw_n1 n1 0 3f
Cw_p2 p2 0 3f
Cw_n2 n2 0 3f
Cw_p3 p3 0 3f
Cw_n3 n3 0 3f
Cw_bop bop 0 10f
Cw_bon bon 0 10f
Cw_q2p q2p 0 3f
Cw_q2n q2n 0 3f
Cw_d4 d4 0 3f
Cw_div div 0 10f

* div48's dynamic flops where D4 stands still at the operating point: outputs low, stage-2 nodes
* high (with the rails up); without them the operating point fails at ss_hot
.ic v(xdiv48.o0)=0 v(xdiv48.o1)=0 v(xdiv48.o2)=0 v(xdiv48.o3)=0 v(xdiv48.dq)=0
+ v(xdiv48.xf0.y)={vdd*oscillate} v(xdiv48.xf1.y)={vdd*oscillate} v(xdiv48.xf2.y)={vdd*oscillate}
+ v(xdiv48.xf3.y)={vdd*oscillate} v(xdiv48.xfd.y)={vdd*oscillate}

* ---- noise that starts the ring, and the end of the run ------------------------------------------------------------------
inoise n1 p1 dc {1u*oscillate}
rhold1 p1 n1 {1 + 1e12*oscillate}
rhold2 p2 n2 {1 + 1e12*oscillate}
rhold3 p3 n3 {1 + 1e12*oscillate}
bdivc  divc  0 v = v(div)
rdivd  divc  divd 10k
cdivd  divd  0 10f
barm   armed 0 v = (time > {arm} ? 1 : 0) * (v(div) > {vdd/2} ? 1 : 0) * (v(divd) < {vdd/2} ? 1 : 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
* the rails runs take steps of ns past nodes of a few ps (a gate behind 1 kohm), where trap rings
if oscillate < 0.5
 option method=gear
end
save vdd12 vdd25 p1 n1 bdp bdn q1p q1n q2p q2n d4 div armed vcm ctrl ibring ibdv1 ibc2c ibdrv
stop when v(armed) > 0.5
tran $&tstep $&tstop 0 $&tstep
let ring = v(p1) - v(n1)
let buffer = v(bdp) - v(bdn)
let first = v(q1p) - v(q1n)
let second = v(q2p) - v(q2n)
let rail12 = v(vdd12)
let rail25 = v(vdd25)
let clock = v(d4)
let divided = v(div)
let common = v(vcm)
let control = v(ctrl)
let tail = v(ibring)
let divider = v(ibdv1)
let converter = v(ibc2c)
let driver = v(ibdrv)
wrdata start.txt rail12 rail25 ring buffer first second clock divided common control tail divider converter driver
rusage time
.endc
.end
