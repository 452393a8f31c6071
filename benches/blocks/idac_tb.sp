idac bench: static points, 14-cell steps with the RC bypassed and in, bypassed settling
*-------------------------------------------------------------------------------------------------
* idac_tb.sp  static points and 14-cell steps of idac
*-------------------------------------------------------------------------------------------------
* IB comes from the bias block's IBDAC. Every T bit is a 50 ps edge behind 1 kohm, built from the
* code before (CA), the code after (CB) and an edge fraction FR that runs 0 to 1 at 20 ns:
* bit k = vdd ((k < CA) (1 - FR) + (k < CB) FR), so every bit that changes shares one edge. FR is
* either a held step (FRS) or a 4.5 ns pulse (FRG), chosen by GSEL.
* CTRL is loaded as in the ring: an npn13G2 diode (3 units) from VDD25 and Rc = 2 kohm (rppd),
* which puts CTRL at 1.47 V at code 29 at tt (gmprop's 16 uA, not here, takes it to about 1.43 V).
* The ring's own input on CTRL is an estimate.

.param cell = 4u

* ---- supplies; idac has its own 1.2 V source for its supply current
vdd12  vdd12  0 {vdd}
vdd12d vdd12d 0 {vdd}
vdd25  vdd25  0 {vdd25}

* ---- bias, its other outputs into fixed levels (1.2 V blocks' diodes, 2.5 V blocks' PMOS diodes)
xbias vdd12 vdd25 0 vdd12 vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vlgm  ibgm  0 0.6
vlcmp ibcmp 0 0.6
vlrng ibring 0 1.5
vlbfd ibbufd 0 1.5
vlbfo ibbufo 0 1.5
vldv1 ibdv1 0 1.5
vldv2 ibdv2 0 1.5
vlc2c ibc2c 0 1.5
vldrv ibdrv 0 1.5
cvcm  vcm 0 100f

* ---- CTRL load: the ring's level shift and Rc
xqcd vdd25 vdd25 ncd 0 npn13G2 Nx=1 m=3 selft=0
xrc  ncd ctrlm 0 rppd w=1u l=7.7u
vmctrl ctrlm ctrl 0
cring ctrl 0 40f
* estimate: the ring's steering npn base, gmprop's cascode drain and 150 um of wiring

* ---- code controls
vca  ca  0 29
vcb  cb  0 15
vfrs frs 0 pwl(0 0 20n 0 20.05n 1)
vfrg frg 0 pwl(0 0 20n 0 20.05n 1 24.5n 1 24.55n 0)
vgs  gsel 0 1
bfr  fr  0 v = v(gsel) > 0.5 ? v(frg) : v(frs)
vbyp byps 0 {vdd}
rbyp byps rcbyp 1k

* ---- T bits
bt0 t0s 0 v = {vdd} * ((v(ca) > 0.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 0.5 ? 1 : 0)*v(fr))
rt0 t0s t0 1k
bt1 t1s 0 v = {vdd} * ((v(ca) > 1.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 1.5 ? 1 : 0)*v(fr))
rt1 t1s t1 1k
bt2 t2s 0 v = {vdd} * ((v(ca) > 2.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 2.5 ? 1 : 0)*v(fr))
rt2 t2s t2 1k
bt3 t3s 0 v = {vdd} * ((v(ca) > 3.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 3.5 ? 1 : 0)*v(fr))
rt3 t3s t3 1k
bt4 t4s 0 v = {vdd} * ((v(ca) > 4.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 4.5 ? 1 : 0)*v(fr))
rt4 t4s t4 1k
bt5 t5s 0 v = {vdd} * ((v(ca) > 5.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 5.5 ? 1 : 0)*v(fr))
rt5 t5s t5 1k
bt6 t6s 0 v = {vdd} * ((v(ca) > 6.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 6.5 ? 1 : 0)*v(fr))
rt6 t6s t6 1k
bt7 t7s 0 v = {vdd} * ((v(ca) > 7.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 7.5 ? 1 : 0)*v(fr))
rt7 t7s t7 1k
bt8 t8s 0 v = {vdd} * ((v(ca) > 8.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 8.5 ? 1 : 0)*v(fr))
rt8 t8s t8 1k
bt9 t9s 0 v = {vdd} * ((v(ca) > 9.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 9.5 ? 1 : 0)*v(fr))
rt9 t9s t9 1k
bt10 t10s 0 v = {vdd} * ((v(ca) > 10.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 10.5 ? 1 : 0)*v(fr))
rt10 t10s t10 1k
bt11 t11s 0 v = {vdd} * ((v(ca) > 11.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 11.5 ? 1 : 0)*v(fr))
rt11 t11s t11 1k
bt12 t12s 0 v = {vdd} * ((v(ca) > 12.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 12.5 ? 1 : 0)*v(fr))
rt12 t12s t12 1k
bt13 t13s 0 v = {vdd} * ((v(ca) > 13.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 13.5 ? 1 : 0)*v(fr))
rt13 t13s t13 1k
bt14 t14s 0 v = {vdd} * ((v(ca) > 14.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 14.5 ? 1 : 0)*v(fr))
rt14 t14s t14 1k
bt15 t15s 0 v = {vdd} * ((v(ca) > 15.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 15.5 ? 1 : 0)*v(fr))
rt15 t15s t15 1k
bt16 t16s 0 v = {vdd} * ((v(ca) > 16.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 16.5 ? 1 : 0)*v(fr))
rt16 t16s t16 1k
bt17 t17s 0 v = {vdd} * ((v(ca) > 17.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 17.5 ? 1 : 0)*v(fr))
rt17 t17s t17 1k
bt18 t18s 0 v = {vdd} * ((v(ca) > 18.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 18.5 ? 1 : 0)*v(fr))
rt18 t18s t18 1k
bt19 t19s 0 v = {vdd} * ((v(ca) > 19.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 19.5 ? 1 : 0)*v(fr))
rt19 t19s t19 1k
bt20 t20s 0 v = {vdd} * ((v(ca) > 20.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 20.5 ? 1 : 0)*v(fr))
rt20 t20s t20 1k
bt21 t21s 0 v = {vdd} * ((v(ca) > 21.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 21.5 ? 1 : 0)*v(fr))
rt21 t21s t21 1k
bt22 t22s 0 v = {vdd} * ((v(ca) > 22.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 22.5 ? 1 : 0)*v(fr))
rt22 t22s t22 1k
bt23 t23s 0 v = {vdd} * ((v(ca) > 23.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 23.5 ? 1 : 0)*v(fr))
rt23 t23s t23 1k
bt24 t24s 0 v = {vdd} * ((v(ca) > 24.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 24.5 ? 1 : 0)*v(fr))
rt24 t24s t24 1k
bt25 t25s 0 v = {vdd} * ((v(ca) > 25.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 25.5 ? 1 : 0)*v(fr))
rt25 t25s t25 1k
bt26 t26s 0 v = {vdd} * ((v(ca) > 26.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 26.5 ? 1 : 0)*v(fr))
rt26 t26s t26 1k
bt27 t27s 0 v = {vdd} * ((v(ca) > 27.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 27.5 ? 1 : 0)*v(fr))
rt27 t27s t27 1k
bt28 t28s 0 v = {vdd} * ((v(ca) > 28.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 28.5 ? 1 : 0)*v(fr))
rt28 t28s t28 1k
bt29 t29s 0 v = {vdd} * ((v(ca) > 29.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 29.5 ? 1 : 0)*v(fr))
rt29 t29s t29 1k
bt30 t30s 0 v = {vdd} * ((v(ca) > 30.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 30.5 ? 1 : 0)*v(fr))
rt30 t30s t30 1k
bt31 t31s 0 v = {vdd} * ((v(ca) > 31.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 31.5 ? 1 : 0)*v(fr))
rt31 t31s t31 1k
bt32 t32s 0 v = {vdd} * ((v(ca) > 32.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 32.5 ? 1 : 0)*v(fr))
rt32 t32s t32 1k
bt33 t33s 0 v = {vdd} * ((v(ca) > 33.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 33.5 ? 1 : 0)*v(fr))
rt33 t33s t33 1k
bt34 t34s 0 v = {vdd} * ((v(ca) > 34.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 34.5 ? 1 : 0)*v(fr))
rt34 t34s t34 1k
bt35 t35s 0 v = {vdd} * ((v(ca) > 35.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 35.5 ? 1 : 0)*v(fr))
rt35 t35s t35 1k
bt36 t36s 0 v = {vdd} * ((v(ca) > 36.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 36.5 ? 1 : 0)*v(fr))
rt36 t36s t36 1k
bt37 t37s 0 v = {vdd} * ((v(ca) > 37.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 37.5 ? 1 : 0)*v(fr))
rt37 t37s t37 1k
bt38 t38s 0 v = {vdd} * ((v(ca) > 38.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 38.5 ? 1 : 0)*v(fr))
rt38 t38s t38 1k
bt39 t39s 0 v = {vdd} * ((v(ca) > 39.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 39.5 ? 1 : 0)*v(fr))
rt39 t39s t39 1k
bt40 t40s 0 v = {vdd} * ((v(ca) > 40.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 40.5 ? 1 : 0)*v(fr))
rt40 t40s t40 1k
bt41 t41s 0 v = {vdd} * ((v(ca) > 41.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 41.5 ? 1 : 0)*v(fr))
rt41 t41s t41 1k
bt42 t42s 0 v = {vdd} * ((v(ca) > 42.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 42.5 ? 1 : 0)*v(fr))
rt42 t42s t42 1k
bt43 t43s 0 v = {vdd} * ((v(ca) > 43.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 43.5 ? 1 : 0)*v(fr))
rt43 t43s t43 1k
bt44 t44s 0 v = {vdd} * ((v(ca) > 44.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 44.5 ? 1 : 0)*v(fr))
rt44 t44s t44 1k
bt45 t45s 0 v = {vdd} * ((v(ca) > 45.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 45.5 ? 1 : 0)*v(fr))
rt45 t45s t45 1k
bt46 t46s 0 v = {vdd} * ((v(ca) > 46.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 46.5 ? 1 : 0)*v(fr))
rt46 t46s t46 1k
bt47 t47s 0 v = {vdd} * ((v(ca) > 47.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 47.5 ? 1 : 0)*v(fr))
rt47 t47s t47 1k
bt48 t48s 0 v = {vdd} * ((v(ca) > 48.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 48.5 ? 1 : 0)*v(fr))
rt48 t48s t48 1k
bt49 t49s 0 v = {vdd} * ((v(ca) > 49.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 49.5 ? 1 : 0)*v(fr))
rt49 t49s t49 1k
bt50 t50s 0 v = {vdd} * ((v(ca) > 50.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 50.5 ? 1 : 0)*v(fr))
rt50 t50s t50 1k
bt51 t51s 0 v = {vdd} * ((v(ca) > 51.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 51.5 ? 1 : 0)*v(fr))
rt51 t51s t51 1k
bt52 t52s 0 v = {vdd} * ((v(ca) > 52.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 52.5 ? 1 : 0)*v(fr))
rt52 t52s t52 1k
bt53 t53s 0 v = {vdd} * ((v(ca) > 53.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 53.5 ? 1 : 0)*v(fr))
rt53 t53s t53 1k
bt54 t54s 0 v = {vdd} * ((v(ca) > 54.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 54.5 ? 1 : 0)*v(fr))
rt54 t54s t54 1k
bt55 t55s 0 v = {vdd} * ((v(ca) > 55.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 55.5 ? 1 : 0)*v(fr))
rt55 t55s t55 1k
bt56 t56s 0 v = {vdd} * ((v(ca) > 56.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 56.5 ? 1 : 0)*v(fr))
rt56 t56s t56 1k
bt57 t57s 0 v = {vdd} * ((v(ca) > 57.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 57.5 ? 1 : 0)*v(fr))
rt57 t57s t57 1k
bt58 t58s 0 v = {vdd} * ((v(ca) > 58.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 58.5 ? 1 : 0)*v(fr))
rt58 t58s t58 1k
bt59 t59s 0 v = {vdd} * ((v(ca) > 59.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 59.5 ? 1 : 0)*v(fr))
rt59 t59s t59 1k
bt60 t60s 0 v = {vdd} * ((v(ca) > 60.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 60.5 ? 1 : 0)*v(fr))
rt60 t60s t60 1k
bt61 t61s 0 v = {vdd} * ((v(ca) > 61.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 61.5 ? 1 : 0)*v(fr))
rt61 t61s t61 1k
bt62 t62s 0 v = {vdd} * ((v(ca) > 62.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 62.5 ? 1 : 0)*v(fr))
rt62 t62s t62 1k

xdut vdd12d 0 ibdac rcbyp ctrl t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 idac

.csparam vddc = {vdd}
.csparam cellc = {cell}
.control
set num_threads=1
let vddv = vddc
let cellu = cellc*1e6

* ---- static points: every code, FR = 0
alter vgs dc = 0
dc vca 0 63 1
let iout = i(vmctrl)*1e6
let idd = -i(vdd12d)*1e6
let i0 = iout[0]
let i15 = iout[15]
let i29 = iout[29]
let i30 = iout[30]
let i32 = iout[32]
let i63 = iout[63]
let idd0 = idd[0]
let idd29 = idd[29]
let idd63 = idd[63]
let step29 = i30 - i29
let fs = i63 - i0
echo "i_code0_ua = $&i0"
echo "i_code15_ua = $&i15"
echo "i_code29_ua = $&i29"
echo "i_code32_ua = $&i32"
echo "i_code63_ua = $&i63"
echo "full_scale_ua = $&fs"
echo "cell_step_29_ua = $&step29"
echo "idd12_code0_ua = $&idd0"
echo "idd12_code29_ua = $&idd29"
echo "idd12_code63_ua = $&idd63"
let lsb = fs/63
let dnl = 0
let inl = 0
let mono = 1
let k = 0
while k < 63
  if iout[k+1] - iout[k] <= 0
    let mono = 0
  end
  if abs((iout[k+1] - iout[k])/lsb - 1) > dnl
    let dnl = abs((iout[k+1] - iout[k])/lsb - 1)
  end
  if abs((iout[k] - i0)/lsb - k) > inl
    let inl = abs((iout[k] - i0)/lsb - k)
  end
  let k = k + 1
end
echo "dnl_worst_lsb = $&dnl"
echo "inl_worst_lsb = $&inl"
echo "monotonic = $&mono"
* values that later plots read are kept as variables
set i29 = "$&i29"
set i15 = "$&i15"

* ---- 14-cell steps, each against the static output at its final code (29)
* glitch: 29 -> 15 for 4.5 ns -> 29; hold: 15 -> 29 at 20 ns

* RC bypassed: settled output from 250 to 300 ns; settling to 0.1 cell of the static output
alter vbyp dc = vddv
alter vca dc = 29
alter vcb dc = 15
alter vgs dc = 1
tran 20p 300n 0 100p
let io = i(vmctrl)*1e6
meas tran im avg io from=250n to=300n
let err = (im - $i29)/cellu
set e_glitch_byp = "$&err"
echo "step_err_glitch_byp_cells = $&err"
let bad = (abs(io - $i29) gt 0.1*cellu) * time
let ts = (vecmax(bad) - 24.5n)*1e9
set s_glitch = "$&ts"
echo "settle_glitch_ns = $&ts"

alter vca dc = 15
alter vcb dc = 29
alter vgs dc = 0
tran 20p 300n 0 100p
let io = i(vmctrl)*1e6
meas tran im avg io from=250n to=300n
let err = (im - $i29)/cellu
set e_hold_byp = "$&err"
echo "step_err_hold_byp_cells = $&err"
let bad = (abs(io - $i29) gt 0.1*cellu) * time
let ts = (vecmax(bad) - 20n)*1e9
set s_hold = "$&ts"
echo "settle_hold_ns = $&ts"

* RC in (pole near 0.7 MHz, tau about 0.23 us): settled output from 2.5 to 3 us
alter vbyp dc = 0
alter vca dc = 29
alter vcb dc = 15
alter vgs dc = 1
tran 1n 3u 0 2n
let io = i(vmctrl)*1e6
meas tran im avg io from=2.5u to=3u
let err = (im - $i29)/cellu
set e_glitch_rc = "$&err"
echo "step_err_glitch_rc_cells = $&err"

alter vca dc = 15
alter vcb dc = 29
alter vgs dc = 0
tran 1n 3u 0 2n
let io = i(vmctrl)*1e6
meas tran im avg io from=2.5u to=3u
let err = (im - $i29)/cellu
set e_hold_rc = "$&err"
echo "step_err_hold_rc_cells = $&err"
* RC pole from the step's 63% point
let i63pct = $i15 + 0.632*($i29 - $i15)
meas tran t63 when io = i63pct cross=1
let fpole = 1/(2*pi*(t63 - 20n))/1e6
echo "rc_pole_mhz = $&fpole"

* ---- worst cases
let worst = $e_glitch_byp
if abs($e_hold_byp) > abs(worst)
  let worst = $e_hold_byp
end
if abs($e_glitch_rc) > abs(worst)
  let worst = $e_glitch_rc
end
if abs($e_hold_rc) > abs(worst)
  let worst = $e_hold_rc
end
echo "step_err_cells = $&worst"
let settle = $s_glitch
if $s_hold > settle
  let settle = $s_hold
end
echo "settle_ns = $&settle"

* CPU time of this ngspice process
shell python3 -c "import os; p=[os.getppid()]; [p.append(int(open('/proc/%d/stat'%p[-1]).read().split()[3])) for k in range(3)]; n=[q for q in p if open('/proc/%d/comm'%q).read().strip()=='ngspice'][0]; f=open('/proc/%d/stat'%n).read().split(); print(); print('cpu_min','=','%.2f'%((int(f[13])+int(f[14]))/os.sysconf('SC_CLK_TCK')/60))"
.endc
.end
