* Tarcs ring impulse sensitivity: small charge kicks in one transient
* ------------------------------------------------------------------------------------------------
* isf.sp: phase steps of the loaded ring after charge kicks across its cycle
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails) and isf.par (band, code, kick train,
* time base, kicked); benches/model.py writes both, once with kicked = 0 and once with 1, in two
* folders that run side by side. By hand: ngspice -b isf.sp beside them. Writes P1 and N1 against
* time without the train (free.txt, kicked = 0) or with it (isf.txt, kicked = 1); the script finds
* each kick's phase step from the shift of the crossings between the two runs, which cancels the
* ring's own settling and the few ps by which the dividers' loads move single crossings.
*
* The ring with its bands, idac at the code, gmprop at zero input and the bias, loaded by its real
* taps as in the ring bench: the detector (off), the divider's buffer with both div2, the driver's
* buffer with the driver, its pads and 100 ohm. After the start-up kick and a settling time, a
* train of differential kicks (charge into P1, the same out of N1) walks across the cycle: one
* kick every (spacing + 1/kicks) estimated periods. After the train, the kicked run alone takes a
* current step into CTRL (sunk, so the ring speeds up), which gives CTRL's pole against the free
* run's crossings.

.include "setup.sp"
.include "isf.par"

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

* ---- band and DAC code, the logic's levels behind 1 kohm ----------------------------------------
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

* ---- control path: gmprop at zero input, idac at the code -------------------------------------
xgm vdd12 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl gmprop
xidac vdd12 0 ibdac rcbyp ctrl
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 idac
bt0   t0d   0 v = {vdd} * (v(codev) > 0.5)
bt1   t1d   0 v = {vdd} * (v(codev) > 1.5)
bt2   t2d   0 v = {vdd} * (v(codev) > 2.5)
bt3   t3d   0 v = {vdd} * (v(codev) > 3.5)
bt4   t4d   0 v = {vdd} * (v(codev) > 4.5)
bt5   t5d   0 v = {vdd} * (v(codev) > 5.5)
bt6   t6d   0 v = {vdd} * (v(codev) > 6.5)
bt7   t7d   0 v = {vdd} * (v(codev) > 7.5)
bt8   t8d   0 v = {vdd} * (v(codev) > 8.5)
bt9   t9d   0 v = {vdd} * (v(codev) > 9.5)
bt10  t10d  0 v = {vdd} * (v(codev) > 10.5)
bt11  t11d  0 v = {vdd} * (v(codev) > 11.5)
bt12  t12d  0 v = {vdd} * (v(codev) > 12.5)
bt13  t13d  0 v = {vdd} * (v(codev) > 13.5)
bt14  t14d  0 v = {vdd} * (v(codev) > 14.5)
bt15  t15d  0 v = {vdd} * (v(codev) > 15.5)
bt16  t16d  0 v = {vdd} * (v(codev) > 16.5)
bt17  t17d  0 v = {vdd} * (v(codev) > 17.5)
bt18  t18d  0 v = {vdd} * (v(codev) > 18.5)
bt19  t19d  0 v = {vdd} * (v(codev) > 19.5)
bt20  t20d  0 v = {vdd} * (v(codev) > 20.5)
bt21  t21d  0 v = {vdd} * (v(codev) > 21.5)
bt22  t22d  0 v = {vdd} * (v(codev) > 22.5)
bt23  t23d  0 v = {vdd} * (v(codev) > 23.5)
bt24  t24d  0 v = {vdd} * (v(codev) > 24.5)
bt25  t25d  0 v = {vdd} * (v(codev) > 25.5)
bt26  t26d  0 v = {vdd} * (v(codev) > 26.5)
bt27  t27d  0 v = {vdd} * (v(codev) > 27.5)
bt28  t28d  0 v = {vdd} * (v(codev) > 28.5)
bt29  t29d  0 v = {vdd} * (v(codev) > 29.5)
bt30  t30d  0 v = {vdd} * (v(codev) > 30.5)
bt31  t31d  0 v = {vdd} * (v(codev) > 31.5)
bt32  t32d  0 v = {vdd} * (v(codev) > 32.5)
bt33  t33d  0 v = {vdd} * (v(codev) > 33.5)
bt34  t34d  0 v = {vdd} * (v(codev) > 34.5)
bt35  t35d  0 v = {vdd} * (v(codev) > 35.5)
bt36  t36d  0 v = {vdd} * (v(codev) > 36.5)
bt37  t37d  0 v = {vdd} * (v(codev) > 37.5)
bt38  t38d  0 v = {vdd} * (v(codev) > 38.5)
bt39  t39d  0 v = {vdd} * (v(codev) > 39.5)
bt40  t40d  0 v = {vdd} * (v(codev) > 40.5)
bt41  t41d  0 v = {vdd} * (v(codev) > 41.5)
bt42  t42d  0 v = {vdd} * (v(codev) > 42.5)
bt43  t43d  0 v = {vdd} * (v(codev) > 43.5)
bt44  t44d  0 v = {vdd} * (v(codev) > 44.5)
bt45  t45d  0 v = {vdd} * (v(codev) > 45.5)
bt46  t46d  0 v = {vdd} * (v(codev) > 46.5)
bt47  t47d  0 v = {vdd} * (v(codev) > 47.5)
bt48  t48d  0 v = {vdd} * (v(codev) > 48.5)
bt49  t49d  0 v = {vdd} * (v(codev) > 49.5)
bt50  t50d  0 v = {vdd} * (v(codev) > 50.5)
bt51  t51d  0 v = {vdd} * (v(codev) > 51.5)
bt52  t52d  0 v = {vdd} * (v(codev) > 52.5)
bt53  t53d  0 v = {vdd} * (v(codev) > 53.5)
bt54  t54d  0 v = {vdd} * (v(codev) > 54.5)
bt55  t55d  0 v = {vdd} * (v(codev) > 55.5)
bt56  t56d  0 v = {vdd} * (v(codev) > 56.5)
bt57  t57d  0 v = {vdd} * (v(codev) > 57.5)
bt58  t58d  0 v = {vdd} * (v(codev) > 58.5)
bt59  t59d  0 v = {vdd} * (v(codev) > 59.5)
bt60  t60d  0 v = {vdd} * (v(codev) > 60.5)
bt61  t61d  0 v = {vdd} * (v(codev) > 61.5)
bt62  t62d  0 v = {vdd} * (v(codev) > 62.5)
rt0   t0d   t0   1k
rt1   t1d   t1   1k
rt2   t2d   t2   1k
rt3   t3d   t3   1k
rt4   t4d   t4   1k
rt5   t5d   t5   1k
rt6   t6d   t6   1k
rt7   t7d   t7   1k
rt8   t8d   t8   1k
rt9   t9d   t9   1k
rt10  t10d  t10  1k
rt11  t11d  t11  1k
rt12  t12d  t12  1k
rt13  t13d  t13  1k
rt14  t14d  t14  1k
rt15  t15d  t15  1k
rt16  t16d  t16  1k
rt17  t17d  t17  1k
rt18  t18d  t18  1k
rt19  t19d  t19  1k
rt20  t20d  t20  1k
rt21  t21d  t21  1k
rt22  t22d  t22  1k
rt23  t23d  t23  1k
rt24  t24d  t24  1k
rt25  t25d  t25  1k
rt26  t26d  t26  1k
rt27  t27d  t27  1k
rt28  t28d  t28  1k
rt29  t29d  t29  1k
rt30  t30d  t30  1k
rt31  t31d  t31  1k
rt32  t32d  t32  1k
rt33  t33d  t33  1k
rt34  t34d  t34  1k
rt35  t35d  t35  1k
rt36  t36d  t36  1k
rt37  t37d  t37  1k
rt38  t38d  t38  1k
rt39  t39d  t39  1k
rt40  t40d  t40  1k
rt41  t41d  t41  1k
rt42  t42d  t42  1k
rt43  t43d  t43  1k
rt44  t44d  t44  1k
rt45  t45d  t45  1k
rt46  t46d  t46  1k
rt47  t47d  t47  1k
rt48  t48d  t48  1k
rt49  t49d  t49  1k
rt50  t50d  t50  1k
rt51  t51d  t51  1k
rt52  t52d  t52  1k
rt53  t53d  t53  1k
rt54  t54d  t54  1k
rt55  t55d  t55  1k
rt56  t56d  t56  1k
rt57  t57d  t57  1k
rt58  t58d  t58  1k
rt59  t59d  t59  1k
rt60  t60d  t60  1k
rt61  t61d  t61  1k
rt62  t62d  t62  1k

* ---- ring and its bands ----------------------------------------------------------------------
xring vdd25 0 ctrl ibring p1 n1 p2 n2 p3 n3 ring
xlshv vdd12 vdd25 0 b5 b4 b3 b2 b1 b0 bh5 bh4 bh3 bh2 bh1 bh0 lshv
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- the ring's real taps --------------------------------------------------------------------
xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn ccspd
xbufd vdd25 0 p2 n2 bdp bdn ibbufd cmlbuf
xdv1 vdd25 0 bdp bdn q1p q1n ibdv1 div2
xdv2 vdd25 0 q1p q1n q2p q2n ibdv2 div2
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

* ---- start-up kicks, then the measured train --------------------------------------------------
ikick  n1  p1  pulse(0 200u 10p 10p 10p 100p 1)
ikick1 0   q1p pulse(0 50u 50p 10p 10p 80p 1)
ikick2 0   q2p pulse(0 50u 50p 10p 10p 80p 1)
itrain n1  p1  pulse(0 {kick/kickw} {ttrain} 1p 1p {kickw - 1p} {tspace})
vctrlon ctrlon 0 0
bctrl  ctrl 0   i = v(ctrlon) * {ictrl} * min(max((time - {tctrl}) / 10p, 0), 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu vntol=1e-5 abstol=1e-10
save p1 n1
let amp = kick/kickw
let width = kickw - 1p
if kicked > 0
  alter @itrain[pulse] = [ 0 $&amp $&ttrain 1p 1p $&width $&tspace ]
  alter vctrlon dc = 1
else
  alter @itrain[pulse] = [ 0 0 $&ttrain 1p 1p $&width $&tspace ]
end
tran $&tstep $&tend 0 $&tstep
let vp = v(p1)
let vn = v(n1)
if kicked > 0
  wrdata isf.txt vp vn
else
  wrdata free.txt vp vn
end
rusage time
.endc
.end
