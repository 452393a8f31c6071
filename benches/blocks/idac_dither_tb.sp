idac dither bench: mean output under first-order sigma-delta dither of one cell, RC in
*-------------------------------------------------------------------------------------------------
* idac_dither_tb.sp  one-cell sigma-delta dither of idac, RC in
*-------------------------------------------------------------------------------------------------
* idac is idac_core and 63 idac_cell. Here the 29 cells held on and the 33 held off are one
* instance each (m = 29, m = 33), which simulates exactly as the separate cells do without mismatch,
* and cell 29 alone switches: 9 MOS in place of 189, so that 1000 reference cycles stay cheap.
* A 100 ps time step gives the mean of a 20 ps step within 0.001 cell (first 2 us, tt).
* A first-order sigma-delta on a constant fraction F = 1/q gives a periodic pattern, one high cycle
* in every q, so the dithered bit is a pulse: 10 ns high in every 20 ns (F = 0.5) or 40 ns (F = 0.25),
* 50 ps edges behind 1 kohm. The mean is taken over the last 500 cycles (5 to 10 us) and compared
* with the static outputs at codes 29 and 30 taken in the same deck.
* IB and CTRL are as in idac_tb.sp: bias's IBDAC, and the ring's diode and Rc on CTRL.
* idac_core and idac_cell come from idac's own file, which is read in whole (its schematic).

.param cell = 4u

* ---- supplies
vdd12  vdd12  0 {vdd}
vdd12d vdd12d 0 {vdd}
vdd25  vdd25  0 {vdd25}

* ---- bias, its other outputs into fixed levels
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

* ---- T bits: held on, held off, and the dithered bit (TST high forces it on for the static point)
rton  vdd12 ton 1k
rtoff toff 0 1k
vp2 p2 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
vp4 p4 0 pulse(0 {vdd} 20n 50p 50p 9.95n 40n)
vsel sel 0 0
vtst tst 0 0
btd tds 0 v = max(v(tst), v(sel) > 0.5 ? v(p4) : v(p2))
rtd tds td 1k
vbyp rcbyp 0 0

* ---- idac, cells grouped
.include ../../blocks/idac.sp
xcore vdd12d 0 ibdac rcbyp ctrl vpb vr x idac_core
xon   vdd12d 0 vpb vr x ton  idac_cell m=29
xdith vdd12d 0 vpb vr x td   idac_cell
xoff  vdd12d 0 vpb vr x toff idac_cell m=33

.csparam vddc = {vdd}
.csparam cellc = {cell}
.control
set num_threads=1
let vddv = vddc
let cellu = cellc*1e6

* ---- static outputs at codes 29 and 30; values that later plots read are kept as variables
op
let i29 = i(vmctrl)*1e6
set i29 = "$&i29"
alter vtst dc = vddv
op
let step = i(vmctrl)*1e6 - $i29
set step = "$&step"
alter vtst dc = 0
echo "i_code29_ua = $i29"
echo "cell_step_29_ua = $step"

* ---- dither, F = 0.5 then F = 0.25
tran 50p 10u 0 100p
let io = i(vmctrl)*1e6
meas tran im avg io from=5u to=10u
let err = (im - ($i29 + 0.5*$step))/cellu
set e50 = "$&err"
echo "dither_err_f50_cells = $e50"

alter vsel dc = 1
tran 50p 10u 0 100p
let io = i(vmctrl)*1e6
meas tran im avg io from=5u to=10u
let err = (im - ($i29 + 0.25*$step))/cellu
set e25 = "$&err"
echo "dither_err_f25_cells = $e25"

let worst = $e50
if abs($e25) > abs(worst)
  let worst = $e25
end
echo "dither_err_cells = $&worst"

* CPU time of this ngspice process
shell python3 -c "import os; p=[os.getppid()]; [p.append(int(open('/proc/%d/stat'%p[-1]).read().split()[3])) for k in range(3)]; n=[q for q in p if open('/proc/%d/comm'%q).read().strip()=='ngspice'][0]; f=open('/proc/%d/stat'%n).read().split(); print(); print('cpu_min','=','%.2f'%((int(f[13])+int(f[14]))/os.sysconf('SC_CLK_TCK')/60))"
.endc
.end
