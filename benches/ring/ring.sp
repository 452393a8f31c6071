* ring: tuning points of the Tarcs ring (band, DAC code) with its real loads
*
* Runs from a folder that holds setup.sp and points.sp (benches/ringpoints.py writes both). setup.sp
* includes the corner's models and the blocks and sets .param vdd vdd25 band code kick nodes.
* points.sp sets count and composes one vector a column, one entry a point: pband, pcode, pstep,
* pstop, psettle.
* One parse serves every point: the control loop sets the band and code sources, runs the
* transient and prints f_hz (whole periods of P1 - N1 after the start-up), isink_a (the current
* sunk from CTRL by idac and gmprop) and vctrl_v, averaged over the same periods.
* By hand: write both files beside a copy of this deck and run ngspice -b ring.sp.
* Maximum step, fixed in advance by corner from stop rates (doc/notes/ring-step-choice.md):
*   tt 8 ps, ss_hot 6.4 ps, ff_cold 10 ps; a point runs at a fiftieth of its period where smaller.
* A transient that stops with 'timestep too small' fails the bench; none is run again.
* Each transient starts from its own operating point: from the nodeset that setup.sp includes where
* Newton's method converges from it, else (125 C) straight into gmin stepping (.options noopiter in
* setup.sp, doc/notes/ring-op-gmin.md). ngspice's transient fallback for the operating point fails
* the bench.

.include "setup.sp"

* ---- rails and static controls ---------------------------------------------------------------
vdd12  vdd12  0 {vdd}
vdd25  vdd25  0 {vdd25}
ven    en     0 {vdd}
vrcbyp rcbyp  0 {vdd}
vpden  pden   0 0
vsmp   smp    0 0
vsmpb  smpb   0 {vdd}
vtrim3 trim3  0 {vdd}
vtrim2 trim2  0 0
vtrim1 trim1  0 0
vtrim0 trim0  0 {vdd}

* ---- band and DAC code: one source each, decoded to logic levels -----------------------------
* The decoded levels are bench stimuli. Each reaches its block through 1 kohm, about the output
* resistance of the logic's own drivers, so lshv and idac see a real source impedance.
vband  bandv  0 {band}
vcode  codev  0 {code}
bb5    b5d    0 v = {vdd} * (floor(v(bandv) / 32 + 0.01) - 2 * floor(v(bandv) / 64 + 0.01))
bb4    b4d    0 v = {vdd} * (floor(v(bandv) / 16 + 0.01) - 2 * floor(v(bandv) / 32 + 0.01))
bb3    b3d    0 v = {vdd} * (floor(v(bandv) / 8 + 0.01) - 2 * floor(v(bandv) / 16 + 0.01))
bb2    b2d    0 v = {vdd} * (floor(v(bandv) / 4 + 0.01) - 2 * floor(v(bandv) / 8 + 0.01))
bb1    b1d    0 v = {vdd} * (floor(v(bandv) / 2 + 0.01) - 2 * floor(v(bandv) / 4 + 0.01))
bb0    b0d    0 v = {vdd} * (floor(v(bandv) + 0.01) - 2 * floor(v(bandv) / 2 + 0.01))
rb5    b5d    b5    1k
rb4    b4d    b4    1k
rb3    b3d    b3    1k
rb2    b2d    b2    1k
rb1    b1d    b1    1k
rb0    b0d    b0    1k

* ---- bias; the absent blocks' bias pins held at their own levels -----------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibcmp ibcmp 0 0.6
vibc2c ibc2c 0 {vdd25 - 1.2}

* ---- control path: gmprop at zero input, idac at the point's code ----------------------------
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
bg0   tg0d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499)) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 2))
bg1   tg1d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 2) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 4))
bg2   tg2d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 4) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 8))
bg3   tg3d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 8) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 16))
bg4   tg4d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 16) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 32))
bg5   tg5d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 32) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 64))
rg0   tg0d  tg0  1k
rg1   tg1d  tg1  500
rg2   tg2d  tg2  250
rg3   tg3d  tg3  125
rg4   tg4d  tg4  62.5
rg5   tg5d  tg5  31.25
vmeas ctrl ctrlr 0

* ---- ring and its bands --------------------------------------------------------------------
xring vdd25 0 ctrlr ibring p1 n1 p2 n2 p3 n3 ring
xlshv vdd12 vdd25 0 b5 b4 b3 b2 b1 b0 bh5 bh4 bh3 bh2 bh1 bh0 lshv
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- the ring's real taps --------------------------------------------------------------------
* stage 1: the detector, off (PDEN low, window closed)
xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn ccspd
* stage 2: the divider's buffer, the first div2 and the second as its load
xbufd vdd25 0 p2 n2 bdp bdn ibbufd cmlbuf
xdv1 vdd25 0 bdp bdn q1p q1n ibdv1 div2
xdv2 vdd25 0 q1p q1n q2p q2n ibdv2 div2
* stage 3: the driver's buffer, the driver with its bondpads, 100 ohm and 1 pF a side off chip
xbufo vdd25 0 p3 n3 bop bon ibbufo cmlbuf
xdrv vdd25 0 bop bon padp padn ibdrv drv
rload padp padn 100
cpadp padp 0 1p
cpadn padn 0 1p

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

* ---- start-up --------------------------------------------------------------------------------
* The operating point is the ring's balanced state and each divider's metastable one: current
* kicks start them, as noise would on silicon (an .ic kick stopped the operating point at ss_hot).
ikick  n1  p1  pulse(0 {kick} 10p 10p 10p 100p 1)
ikick1 0   q1p pulse(0 50u 50p 10p 10p 80p 1)
ikick2 0   q2p pulse(0 50u 50p 10p 10p 80p 1)

.csparam nodes = {nodes}
.csparam periods = {periods}

.control
set num_threads=1
* vntol 10 uV and abstol 1 nA: fewer Newton iterations a step, far below the 0.3 V swing
* and the 4 uA cell (doc/notes/ring-bench-cost.md)
option klu vntol=1e-5 abstol=1e-9
save p1 n1 i(vmeas) ctrlr
* nodes = 1: only the operating point, saved for the other points' .nodeset
if nodes > 0
 op
 wrnodev nodes.txt
 quit
end

* ---- one transient a point ---------------------------------------------------------------------
.include "points.sp"
let last = periods + 1
let k = 0
while k < count
 let band = pband[k]
 let code = pcode[k]
 let step = pstep[k]
 let stop = pstop[k]
 let settle = psettle[k]
 alter vband dc = band
 alter vcode dc = code
 tran $&step $&stop 0 $&step
 let n = length(time) - 1
 let t_end = time[n]
 let ta = 0
 let tb = 0
 let d = v(p1) - v(n1)
 if t_end > stop * 0.9999
  meas tran ta when d=0 rise=1 td=$&settle
  meas tran tb when d=0 rise=$&last td=$&settle
 end
 if tb > ta
  let f_hz = periods / (tb - ta)
  meas tran isk avg i(vmeas) from=$&ta to=$&tb
  meas tran vctrl_v avg v(ctrlr) from=$&ta to=$&tb
  let isink_a = -isk
  echo "point $&k: t_end = $&t_end f_hz = $&f_hz isink_a = $&isink_a vctrl_v = $&vctrl_v"
 else
  echo "point $&k: t_end = $&t_end f_hz = 0"
 end
* the session's running totals, for the cost of each point and its operating point
 rusage totiter traniter tranpoints trantime
 setplot const
 destroy all
 let k = k + 1
end
rusage time
.endc
.end
