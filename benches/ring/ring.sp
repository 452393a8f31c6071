* ring: one tuning point of the Tarcs ring (band, DAC code) with its real loads
*
* Runs from a folder that holds setup.sp (benches/ring.py writes it): the corner's models and the
* blocks, and .param vdd vdd25 band code step stop settle periods. By hand: write a setup.sp with
* those lines beside a copy of this deck and run ngspice -b ring.sp.
* The figures are f_hz (whole periods of P1 - N1 after the start-up), isink_a (the current sunk
* from CTRL by idac and gmprop) and vctrl_v, averaged over the same periods.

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
vb5    b5     0 {vdd * floor(band / 32)}
vb4    b4     0 {vdd * (floor(band / 16) - 2 * floor(band / 32))}
vb3    b3     0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vb2    b2     0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vb1    b1     0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vb0    b0     0 {vdd * (band - 2 * floor(band / 2))}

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
vt0  t0  0 {vdd * (code > 0)}
vt1  t1  0 {vdd * (code > 1)}
vt2  t2  0 {vdd * (code > 2)}
vt3  t3  0 {vdd * (code > 3)}
vt4  t4  0 {vdd * (code > 4)}
vt5  t5  0 {vdd * (code > 5)}
vt6  t6  0 {vdd * (code > 6)}
vt7  t7  0 {vdd * (code > 7)}
vt8  t8  0 {vdd * (code > 8)}
vt9  t9  0 {vdd * (code > 9)}
vt10 t10 0 {vdd * (code > 10)}
vt11 t11 0 {vdd * (code > 11)}
vt12 t12 0 {vdd * (code > 12)}
vt13 t13 0 {vdd * (code > 13)}
vt14 t14 0 {vdd * (code > 14)}
vt15 t15 0 {vdd * (code > 15)}
vt16 t16 0 {vdd * (code > 16)}
vt17 t17 0 {vdd * (code > 17)}
vt18 t18 0 {vdd * (code > 18)}
vt19 t19 0 {vdd * (code > 19)}
vt20 t20 0 {vdd * (code > 20)}
vt21 t21 0 {vdd * (code > 21)}
vt22 t22 0 {vdd * (code > 22)}
vt23 t23 0 {vdd * (code > 23)}
vt24 t24 0 {vdd * (code > 24)}
vt25 t25 0 {vdd * (code > 25)}
vt26 t26 0 {vdd * (code > 26)}
vt27 t27 0 {vdd * (code > 27)}
vt28 t28 0 {vdd * (code > 28)}
vt29 t29 0 {vdd * (code > 29)}
vt30 t30 0 {vdd * (code > 30)}
vt31 t31 0 {vdd * (code > 31)}
vt32 t32 0 {vdd * (code > 32)}
vt33 t33 0 {vdd * (code > 33)}
vt34 t34 0 {vdd * (code > 34)}
vt35 t35 0 {vdd * (code > 35)}
vt36 t36 0 {vdd * (code > 36)}
vt37 t37 0 {vdd * (code > 37)}
vt38 t38 0 {vdd * (code > 38)}
vt39 t39 0 {vdd * (code > 39)}
vt40 t40 0 {vdd * (code > 40)}
vt41 t41 0 {vdd * (code > 41)}
vt42 t42 0 {vdd * (code > 42)}
vt43 t43 0 {vdd * (code > 43)}
vt44 t44 0 {vdd * (code > 44)}
vt45 t45 0 {vdd * (code > 45)}
vt46 t46 0 {vdd * (code > 46)}
vt47 t47 0 {vdd * (code > 47)}
vt48 t48 0 {vdd * (code > 48)}
vt49 t49 0 {vdd * (code > 49)}
vt50 t50 0 {vdd * (code > 50)}
vt51 t51 0 {vdd * (code > 51)}
vt52 t52 0 {vdd * (code > 52)}
vt53 t53 0 {vdd * (code > 53)}
vt54 t54 0 {vdd * (code > 54)}
vt55 t55 0 {vdd * (code > 55)}
vt56 t56 0 {vdd * (code > 56)}
vt57 t57 0 {vdd * (code > 57)}
vt58 t58 0 {vdd * (code > 58)}
vt59 t59 0 {vdd * (code > 59)}
vt60 t60 0 {vdd * (code > 60)}
vt61 t61 0 {vdd * (code > 61)}
vt62 t62 0 {vdd * (code > 62)}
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
.csparam settle = {settle}
.csparam periods = {periods}
.tran {step} {stop} 0 {step}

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
run
let d = v(p1) - v(n1)
let last = periods + 1
meas tran ta when d=0 rise=1 td=$&settle
meas tran tb when d=0 rise=$&last td=$&settle
let f_hz = periods / (tb - ta)
meas tran isk avg i(vmeas) from=$&ta to=$&tb
meas tran vctrl_v avg v(ctrlr) from=$&ta to=$&tb
meas tran swing_v pp d from=$&ta to=$&tb
let isink_a = -isk
echo "f_hz = $&f_hz"
echo "isink_a = $&isink_a"
echo "vctrl_v = $&vctrl_v"
echo "swing_v = $&swing_v"
rusage time
.endc
.end
