* Tarcs control currents: gmprop per TRIM, its curve, idac over codes, the DAC's pole
* ------------------------------------------------------------------------------------------------
* ctrl.sp: gmprop and idac into the ring's CTRL node
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails); benches/model.py writes it. By hand:
* ngspice -b ctrl.sp beside it. Prints Gm per TRIM; writes trim0.txt, trim8.txt and curve.txt
* (gmprop's sink against SP - SN at TRIM 0 and 8 near zero, and at TRIM 7 from -VDD12 to +VDD12)
* and dac.txt (idac's sink and CTRL against code); prints the pole of idac's RC.
*
* Both blocks sink from the ring's CTRL network, from the bias block. SP and SN come from the
* detector's sample nodes: VCM plus or minus half the difference, behind its leak resistor. The
* thermometer inputs are the logic's levels behind 1 kohm, decoded from one code source.

.include "setup.sp"

* ---- rails and static controls ----------------------------------------------------------------
vdd12  vdd12 0 {vdd}
vdd25  vdd25 0 {vdd25}
ven    en    0 {vdd}
vrcbyp rcbyp 0 0
* TRIM from one code source, so that one nested sweep covers every code
vtcode tcode 0 7
btr3 tr3s 0 v = {vdd} * (floor(v(tcode) / 8 + 0.01) - 2 * floor(v(tcode) / 16 + 0.01))
btr2 tr2s 0 v = {vdd} * (floor(v(tcode) / 4 + 0.01) - 2 * floor(v(tcode) / 8 + 0.01))
btr1 tr1s 0 v = {vdd} * (floor(v(tcode) / 2 + 0.01) - 2 * floor(v(tcode) / 4 + 0.01))
btr0 tr0s 0 v = {vdd} * (floor(v(tcode) + 0.01) - 2 * floor(v(tcode) / 2 + 0.01))
rtr3 tr3s trim3 1k
rtr2 tr2s trim2 1k
rtr1 tr1s trim1 1k
rtr0 tr0s trim0 1k

* ---- bias; the outputs that no block here takes, into their loads' levels ---------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vlcmp ibcmp  0 0.6
vlbfd ibbufd 0 1.5
vlbfo ibbufo 0 1.5
vldv1 ibdv1  0 1.5
vldv2 ibdv2  0 1.5
vlc2c ibc2c  0 1.5
vldrv ibdrv  0 1.5
Cw_vcm vcm 0 20f

* ---- SP and SN: the detector's hold state behind its leak rppd -------------------------------
vdn  vdn 0 0
esp  sps vcm vdn 0 0.5
esn  sns vcm vdn 0 -0.5
xrlp sps sp 0 rppd w=0.5u l=103u
xrln sns sn 0 rppd w=0.5u l=103u

* ---- gmprop and idac into the ring's CTRL, each through a 0 V probe --------------------------
xgm   vdd12 vdd25 0 sp sn trim3 trim2 trim1 trim0 ibgm cgm gmprop
vpgm  ctrl cgm 0
xidac vdd12 0 ibdac rcbyp cdac
+ t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 idac
vpdac ctrl cdac 0
* the ring's CTRL input: its level-shift npn diode and Rc from VDD25, as drawn in the ring; the
* steering pair's base current (under 1 uA) is left out, so the DC operating point is the
* ring's without its oscillator
xqcd  vdd25 vdd25 ncd 0 npn13G2 Nx=1 m=3 selft=0
xrc   ncd ctrl 0 rppd w=1u l=7.7u
vlrng ibring 0 1.5
Cw_ctrl ctrl 0 25f

* ---- thermometer code: cell i on when the code exceeds i --------------------------------------
vcode codev 0 32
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

* ---- small-signal current into idac's summing node, for the RC pole ---------------------------
iac 0 xidac.x dc 0 ac 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU finds gmprop's string singular at the operating point here; the default solver does not
option sparse

* ---- Gm per TRIM: SP - SN at -10, 0, +10 mV, one nested sweep ---------------------------------
dc vdn -0.01 0.01 0.01 vtcode 0 15 1
let isink = i(vpgm)
let code = 0
while code < 16
 let first = 3*code
 let last = first + 2
 let g = (isink[$&last] - isink[$&first])/0.02
 echo "trim $&code: gm = $&g"
 let code = code + 1
end
destroy all

* ---- offset: TRIM 0 and 8 near zero input; the curve at TRIM 7 --------------------------------
* TRIM 0 and 8 differ in the degeneration alone, with the same output share, so their curves cross
* where the pair's signal current is zero, whatever the mirror's copy ratio
alter vtcode dc = 0
dc vdn -0.03 0.03 0.002
let vdiff = v(vdn)
let isink = i(vpgm)
wrdata trim0.txt vdiff isink
alter vtcode dc = 8
dc vdn -0.03 0.03 0.002
let vdiff = v(vdn)
let isink = i(vpgm)
wrdata trim8.txt vdiff isink
* the curve over the detector's whole held swing: with VCM at VDD12 / 2, SP and SN reach the rails
* at its ends
alter vtcode dc = 7
let span = vdd
let low = -span
dc vdn $&low $&span 0.01
let vdiff = v(vdn)
let isink = i(vpgm)
wrdata curve.txt vdiff isink

* ---- idac over every code -------------------------------------------------------------------------
dc vcode 0 63 1
let dcode = v(codev)
let idac = i(vpdac)
let vctrl = v(ctrl)
wrdata dac.txt dcode idac vctrl

* ---- the RC pole at mid-code, RC in ---------------------------------------------------------------
alter vcode dc = 32
ac dec 10 1k 100meg
* per microampere injected: $& prints six decimals
let gain = 1e6*mag(i(vpdac))
let edge = gain[0]/sqrt(2)
meas ac f3db when gain=$&edge fall=1
echo "pole: f3db = $&f3db"

rusage time
.endc
.end
