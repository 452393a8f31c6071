* ring: tuning points of the Tarcs ring (band, DAC code) with its real loads
*
* Runs from a folder that holds setup.sp and points.sp (benches/ring.py writes both). setup.sp
* includes the corner's models and the blocks and sets .param vdd vdd25 band code kick nodes.
* points.sp sets count and composes one vector a column, one entry a point: pband, pcode, pstep,
* pstop, psettle.
* One parse serves every point: the control loop sets the band and code sources, runs the
* transient and prints f_hz (whole periods of P1 - N1 after the start-up), isink_a (the current
* sunk from CTRL by idac and gmprop) and vctrl_v, averaged over the same periods.
* By hand: write both files beside a copy of this deck and run ngspice -b ring.sp.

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

* ---- band and DAC code: one source each, decoded to ideal logic levels ----------------------
vband  bandv  0 {band}
vcode  codev  0 {code}
bb5    b5     0 v = {vdd} * (floor(v(bandv) / 32 + 0.01) - 2 * floor(v(bandv) / 64 + 0.01))
bb4    b4     0 v = {vdd} * (floor(v(bandv) / 16 + 0.01) - 2 * floor(v(bandv) / 32 + 0.01))
bb3    b3     0 v = {vdd} * (floor(v(bandv) / 8 + 0.01) - 2 * floor(v(bandv) / 16 + 0.01))
bb2    b2     0 v = {vdd} * (floor(v(bandv) / 4 + 0.01) - 2 * floor(v(bandv) / 8 + 0.01))
bb1    b1     0 v = {vdd} * (floor(v(bandv) / 2 + 0.01) - 2 * floor(v(bandv) / 4 + 0.01))
bb0    b0     0 v = {vdd} * (floor(v(bandv) + 0.01) - 2 * floor(v(bandv) / 2 + 0.01))

* ---- bias; the absent blocks' bias pins held at their own levels -----------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibcmp ibcmp 0 0.6
vibc2c ibc2c 0 {vdd25 - 1.2}

* ---- control path: gmprop at zero input, idac at the point's code ----------------------------
xgm vdd12 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl gmprop
xidac vdd12 0 ibdac rcbyp ctrl
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 idac
* thermometer inputs: cell i on when code > i
bt0   t0   0 v = {vdd} * (v(codev) > 0.5)
bt1   t1   0 v = {vdd} * (v(codev) > 1.5)
bt2   t2   0 v = {vdd} * (v(codev) > 2.5)
bt3   t3   0 v = {vdd} * (v(codev) > 3.5)
bt4   t4   0 v = {vdd} * (v(codev) > 4.5)
bt5   t5   0 v = {vdd} * (v(codev) > 5.5)
bt6   t6   0 v = {vdd} * (v(codev) > 6.5)
bt7   t7   0 v = {vdd} * (v(codev) > 7.5)
bt8   t8   0 v = {vdd} * (v(codev) > 8.5)
bt9   t9   0 v = {vdd} * (v(codev) > 9.5)
bt10  t10  0 v = {vdd} * (v(codev) > 10.5)
bt11  t11  0 v = {vdd} * (v(codev) > 11.5)
bt12  t12  0 v = {vdd} * (v(codev) > 12.5)
bt13  t13  0 v = {vdd} * (v(codev) > 13.5)
bt14  t14  0 v = {vdd} * (v(codev) > 14.5)
bt15  t15  0 v = {vdd} * (v(codev) > 15.5)
bt16  t16  0 v = {vdd} * (v(codev) > 16.5)
bt17  t17  0 v = {vdd} * (v(codev) > 17.5)
bt18  t18  0 v = {vdd} * (v(codev) > 18.5)
bt19  t19  0 v = {vdd} * (v(codev) > 19.5)
bt20  t20  0 v = {vdd} * (v(codev) > 20.5)
bt21  t21  0 v = {vdd} * (v(codev) > 21.5)
bt22  t22  0 v = {vdd} * (v(codev) > 22.5)
bt23  t23  0 v = {vdd} * (v(codev) > 23.5)
bt24  t24  0 v = {vdd} * (v(codev) > 24.5)
bt25  t25  0 v = {vdd} * (v(codev) > 25.5)
bt26  t26  0 v = {vdd} * (v(codev) > 26.5)
bt27  t27  0 v = {vdd} * (v(codev) > 27.5)
bt28  t28  0 v = {vdd} * (v(codev) > 28.5)
bt29  t29  0 v = {vdd} * (v(codev) > 29.5)
bt30  t30  0 v = {vdd} * (v(codev) > 30.5)
bt31  t31  0 v = {vdd} * (v(codev) > 31.5)
bt32  t32  0 v = {vdd} * (v(codev) > 32.5)
bt33  t33  0 v = {vdd} * (v(codev) > 33.5)
bt34  t34  0 v = {vdd} * (v(codev) > 34.5)
bt35  t35  0 v = {vdd} * (v(codev) > 35.5)
bt36  t36  0 v = {vdd} * (v(codev) > 36.5)
bt37  t37  0 v = {vdd} * (v(codev) > 37.5)
bt38  t38  0 v = {vdd} * (v(codev) > 38.5)
bt39  t39  0 v = {vdd} * (v(codev) > 39.5)
bt40  t40  0 v = {vdd} * (v(codev) > 40.5)
bt41  t41  0 v = {vdd} * (v(codev) > 41.5)
bt42  t42  0 v = {vdd} * (v(codev) > 42.5)
bt43  t43  0 v = {vdd} * (v(codev) > 43.5)
bt44  t44  0 v = {vdd} * (v(codev) > 44.5)
bt45  t45  0 v = {vdd} * (v(codev) > 45.5)
bt46  t46  0 v = {vdd} * (v(codev) > 46.5)
bt47  t47  0 v = {vdd} * (v(codev) > 47.5)
bt48  t48  0 v = {vdd} * (v(codev) > 48.5)
bt49  t49  0 v = {vdd} * (v(codev) > 49.5)
bt50  t50  0 v = {vdd} * (v(codev) > 50.5)
bt51  t51  0 v = {vdd} * (v(codev) > 51.5)
bt52  t52  0 v = {vdd} * (v(codev) > 52.5)
bt53  t53  0 v = {vdd} * (v(codev) > 53.5)
bt54  t54  0 v = {vdd} * (v(codev) > 54.5)
bt55  t55  0 v = {vdd} * (v(codev) > 55.5)
bt56  t56  0 v = {vdd} * (v(codev) > 56.5)
bt57  t57  0 v = {vdd} * (v(codev) > 57.5)
bt58  t58  0 v = {vdd} * (v(codev) > 58.5)
bt59  t59  0 v = {vdd} * (v(codev) > 59.5)
bt60  t60  0 v = {vdd} * (v(codev) > 60.5)
bt61  t61  0 v = {vdd} * (v(codev) > 61.5)
bt62  t62  0 v = {vdd} * (v(codev) > 62.5)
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
* vntol 10 uV and abstol 100 pA: fewer Newton iterations a step, far below the 0.3 V swing
* and the 4 uA cell (doc/notes/ring-bench-cost.md)
option klu vntol=1e-5 abstol=1e-10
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
 setplot const
 destroy all
 let k = k + 1
end
rusage time
.endc
.end
