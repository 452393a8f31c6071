div: divider chain bench (cmlbuf, div2 x2, cml2cmos, div48), div48 codes, first div2 top speed
* Chain as in the loop: ring stage 2 stand-in (differential sine, 0.4 V single-ended swing, top at
* VDD25, 200 ohm source impedance) -> cmlbuf -> div2 (IB 50 uA) -> div2 (IB 30 uA) -> cml2cmos ->
* div48 (SEL = 4) -> DIV into 10 fF (the logic). Each block is loaded by the next one.
* A second div48 (xt, own 1.2 V source so it stays out of the chain's currents) checks every code
* at 1.3 GHz from a kit-inverter clock driver, SEL stepped 0, 1, 2, 3, 4, 7, 5, 6 through 1 kohm.
* Bias currents: ideal sinks from each IB pin stand in for the bias block's hv cascodes.
* Runs (all in .control): 1. ac, cmlbuf input capacitance; 2. tran 42 ns, the chain at 3.2 GHz, with
* the worst forward Vbc of each div2's latch devices from the operating point on;
* 3. tran 6 ns each, the chain at 3.8, 4.3, 5.0, 6.0, 8.0 GHz (first div2's division);
* 4. tran 197 ns, the chain held static (the div2 unbiased), xt at 1.3 GHz through the codes;
* 5. tran 65 ns, as 4 but xt at 0.4 GHz (the slowest D4, ring at 1.6 GHz) with codes 4 to 7 in turn,
* for the dynamic flops' hold.
* Deterministic start: each div2's DC point is the balanced (metastable) state, and .ic on a latch
* node does not converge in this deck, so a 5 fC kick into each div2's QP at 50 ps breaks the
* symmetry (noise does it in silicon); every div48 flip-flop gets .ic (output net low, stage-2 node
* high).
* Figures print as name = number; a failed measurement prints its sentinel -1.

.param fin=3.2e9 ain=0.2 aoff=0 ack=0 fck=1.3e9 slow=0
* with ack = 0 the test clock is parked at 1 Hz: no breakpoints every 0.77 ns in the chain runs
.param fckx={fck*ack+1}

* --- supplies, with a 0 V meter in each block's feed ---
Vdd25 vdd25 0 {vdd25}
Vdd12 vdd12 0 {vdd}
Vdd12t vdd12t 0 {vdd}
Vmb vdd25 v25b 0
Vmd1 vdd25 v25d1 0
Vmd2 vdd25 v25d2 0
Vmc vdd25 v25c 0
Vmc12 vdd12 v12c 0
Vmdv vdd12 v12dv 0

* --- ring stage 2 stand-in: top at VDD25, 0.4 V single-ended, 200 ohm ---
* aoff holds the chain static (clock not balanced) during the div48 code run
Vsp sp 0 dc {vdd25-0.2+aoff} ac 1 sin({vdd25-0.2+aoff} {ain} {fin})
Vsn sn 0 dc {vdd25-0.2-aoff} sin({vdd25-0.2-aoff} {-ain} {fin})
Rsp sp ip 200
Rsn sn in 200

* --- bias stand-ins: currents sunk from the IB pins ---
Ibb ibb 0 50u
Ibd1 ibd1 0 50u
Ibd2 ibd2 0 30u
Ibc ibc 0 50u

* --- the chain ---
xbuf v25b 0 ip in bp bn ibb cmlbuf
xd1 v25d1 0 bp bn q1p q1n ibd1 div2
xd2 v25d2 0 q1p q1n q2p q2n ibd2 div2
xc v25c v12c 0 q2p q2n d4 ibc cml2cmos
* 0 V meter in D4 for div48's clock charge
Vmd4 d4 d4dv 0
xdv v12dv 0 d4dv sel2 sel1 sel0 div div48
* SEL = 4 from the logic's drivers (1 kohm)
Rs2 vdd12 sel2 1k
Rs1 sel1 0 1k
Rs0 sel0 0 1k
* the logic's DIV input
Cdiv div 0 10f

* --- div48 code check at fck ---
Vck ckt0 0 pulse(0 {vdd*ack} 0.2n 50p 50p {0.5/fckx-50p} {1/fckx})
* clock driver: two kit inverters 1u/2u
xk1n ckt1 ckt0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk1p ckt1 ckt0 vdd12t vdd12t sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk2n ckt ckt1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk2p ckt ckt1 vdd12t vdd12t sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xt vdd12t 0 ckt selt2 selt1 selt0 divt div48
Cdivt divt 0 10f
* codes 0, 1, 2, 3, 4, 7, 5, 6 from 0, 18.462, 36.923, 58.462, 83.077, 110.769, 139.231, 167.692 ns
* (segments of 24, 24, 28, 32, 36, 37, 37, 37 cycles at 1.3 GHz; each count is read from 12 or more
* cycles after its change, where the counter needs at most five to join its cycle);
* held low (ack = 0) outside the code runs; slow = 1 sets SEL2 from the start (run 5)
Vst0 st0 0 pwl(0 0 18.462n 0 18.512n {vdd*ack} 36.923n {vdd*ack} 36.973n 0 58.462n 0 58.512n {vdd*ack} 83.077n {vdd*ack} 83.127n 0 110.769n 0 110.819n {vdd*ack}
+ 167.692n {vdd*ack} 167.742n 0)
Vst1 st1 0 pwl(0 0 36.923n 0 36.973n {vdd*ack} 83.077n {vdd*ack} 83.127n 0 110.769n 0 110.819n {vdd*ack} 139.231n {vdd*ack}
+ 139.281n 0 167.692n 0 167.742n {vdd*ack})
Vst2 st2 0 pwl(0 {vdd*slow} 83.077n {vdd*slow} 83.127n {vdd*ack})
Rst0 st0 selt0 1k
Rst1 st1 selt1 1k
Rst2 st2 selt2 1k

* --- deterministic start ---
* start kicks: 50 uA for 100 ps into each div2's QP
Ik1 0 q1p pulse(0 50u 50p 20p 20p 80p 1)
Ik2 0 q2p pulse(0 50u 50p 20p 20p 80p 1)
.ic v(xdv.o0)=0 v(xdv.o1)=0 v(xdv.o2)=0 v(xdv.o3)=0 v(xdv.dq)=0 v(xdv.xf0.y)={vdd}
+ v(xdv.xf1.y)={vdd} v(xdv.xf2.y)={vdd} v(xdv.xf3.y)={vdd} v(xdv.xfd.y)={vdd}
.ic v(xt.o0)=0 v(xt.o1)=0 v(xt.o2)=0 v(xt.o3)=0 v(xt.dq)=0 v(xt.xf0.y)={vdd}
+ v(xt.xf1.y)={vdd} v(xt.xf2.y)={vdd} v(xt.xf3.y)={vdd} v(xt.xfd.y)={vdd}

.control
set num_threads=1

* ===== 1. cmlbuf input capacitance: small signal at the balanced point, 3.2 GHz =====
* IN is held by its 200 ohm source; includes the block's 3 fF wire estimate
ac lin 1 3.2e9 3.2e9
let cin_ff = imag(-i(vsp)/v(ip))/(2*pi*3.2e9)*1e15
echo "cin_ff = $&cin_ff"

* ===== 2. the chain at 3.2 GHz, 42 ns, 5 ps steps (62 a cycle) =====
tran 5p 42n 0 5p
let vbd = v(bp)-v(bn)
let vq1 = v(q1p)-v(q1n)
let vq2 = v(q2p)-v(q2n)
let vmid = 0.5*v(vdd12)[0]
let tdv1 = -1
let tdv2 = -1
meas tran tdv1 when v(div)=$&vmid rise=2
meas tran tdv2 when v(div)=$&vmid rise=4
let f_div_mhz = 2/(tdv2-tdv1)*1e-6
if tdv1 < 0
  let f_div_mhz = -1
end
if tdv2 < 0
  let f_div_mhz = -1
end
echo "f_div_mhz = $&f_div_mhz"
let tb1 = -1
let tb2 = -1
meas tran tb1 when vbd=0 rise=40
meas tran tb2 when vbd=0 rise=130
let f_buf_ghz = 90/(tb2-tb1)*1e-9
if tb1 < 0
  let f_buf_ghz = -1
end
if tb2 < 0
  let f_buf_ghz = -1
end
echo "f_buf_ghz = $&f_buf_ghz"
let ta1 = -1
let ta2 = -1
meas tran ta1 when vq1=0 rise=20
meas tran ta2 when vq1=0 rise=65
let f_div2a_ghz = 45/(ta2-ta1)*1e-9
if ta1 < 0
  let f_div2a_ghz = -1
end
if ta2 < 0
  let f_div2a_ghz = -1
end
echo "f_div2a_ghz = $&f_div2a_ghz"
let tc1 = -1
let tc2 = -1
meas tran tc1 when vq2=0 rise=10
meas tran tc2 when vq2=0 rise=32
let f_div2b_ghz = 22/(tc2-tc1)*1e-9
if tc1 < 0
  let f_div2b_ghz = -1
end
if tc2 < 0
  let f_div2b_ghz = -1
end
echo "f_div2b_ghz = $&f_div2b_ghz"
let te1 = -1
let te2 = -1
let tef = -1
meas tran te1 when v(d4)=$&vmid rise=10
meas tran te2 when v(d4)=$&vmid rise=32
meas tran tef when v(d4)=$&vmid fall=1 td=$&te1
let f_d4_mhz = 22/(te2-te1)*1e-6
let duty_d4_pct = 100*(tef-te1)*f_d4_mhz*1e6
let n_chain = f_d4_mhz/f_div_mhz
if te1 < 0
  let f_d4_mhz = -1
end
if te2 < 0
  let f_d4_mhz = -1
end
if tef < 0
  let duty_d4_pct = -1
end
if f_d4_mhz < 0
  let n_chain = -1
end
if f_div_mhz < 0
  let n_chain = -1
end
echo "f_d4_mhz = $&f_d4_mhz"
echo "duty_d4_pct = $&duty_d4_pct"
echo "n_chain = $&n_chain"
* DIV's delay from the D4 rising edge before it (50% to 50%), and its 10-90% edges, second pulse
let vlo = 0.1*v(vdd12)[0]
let vhi = 0.9*v(vdd12)[0]
let t_ck = -1
let tdr1 = -1
let tdr2 = -1
let tdf1 = -1
let tdf2 = -1
let t_back = tdv1 - 1/f_d4_mhz*1e-6
if t_back > 0
  meas tran t_ck when v(d4)=$&vmid rise=1 td=$&t_back
end
meas tran tdr1 when v(div)=$&vlo rise=2
meas tran tdr2 when v(div)=$&vhi rise=2
meas tran tdf1 when v(div)=$&vhi fall=2
meas tran tdf2 when v(div)=$&vlo fall=2
let div_delay_ps = 1e12*(tdv1-t_ck)
let div_rise_ps = 1e12*(tdr2-tdr1)
let div_fall_ps = 1e12*(tdf2-tdf1)
if t_ck < 0
  let div_delay_ps = -1
end
if t_ck > tdv1
  let div_delay_ps = -1
end
if tdv1 < 0
  let div_delay_ps = -1
end
if tdr1 < 0
  let div_rise_ps = -1
end
if tdr2 < tdr1
  let div_rise_ps = -1
end
if tdf1 < 0
  let div_fall_ps = -1
end
if tdf2 < tdf1
  let div_fall_ps = -1
end
echo "div_delay_ps = $&div_delay_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "div_fall_ps = $&div_fall_ps"
* D4's load: charge into div48's D4 pin while it rises, per D4 cycle, over V(VDD12)
let id4pos = 0.5*(i(vmd4)+abs(i(vmd4)))
let qd4 = -1
meas tran qd4 integ id4pos from=$&tdv1 to=$&tdv2
let c_d4_ff = 1e15*qd4/((tdv2-tdv1)*f_d4_mhz*1e6*v(vdd12)[0])
if qd4 < 0
  let c_d4_ff = -1
end
if tdv2 < 0
  let c_d4_ff = -1
end
echo "c_d4_ff = $&c_d4_ff"
* swings (single-ended peak to peak) and D4 levels, after 10 ns
meas tran bmax max v(bp) from=10n to=42n
meas tran bmin min v(bp) from=10n to=42n
meas tran q1max max v(q1p) from=10n to=42n
meas tran q1min min v(q1p) from=10n to=42n
meas tran q2max max v(q2p) from=10n to=42n
meas tran q2min min v(q2p) from=10n to=42n
meas tran d4max max v(d4) from=10n to=42n
meas tran d4min min v(d4) from=10n to=42n
let swing_buf_mv = 1e3*(bmax-bmin)
let swing_div2a_mv = 1e3*(q1max-q1min)
let swing_div2b_mv = 1e3*(q2max-q2min)
let d4_high_v = d4max
let d4_low_v = d4min
echo "swing_buf_mv = $&swing_buf_mv"
echo "swing_div2a_mv = $&swing_div2a_mv"
echo "swing_div2b_mv = $&swing_div2b_mv"
echo "d4_high_v = $&d4_high_v"
echo "d4_low_v = $&d4_low_v"
* worst forward Vbc of each div2's latch devices (clock, tracking and hold pairs) over the whole
* run, start-up included
let vbc_a = vecmax(v(xd1.ckp1)-v(xd1.mt))
let vbc_a = max(vbc_a, vecmax(v(xd1.ckn1)-v(xd1.mh)))
let vbc_a = max(vbc_a, vecmax(v(xd1.ckn1)-v(xd1.st)))
let vbc_a = max(vbc_a, vecmax(v(xd1.ckp1)-v(xd1.sh)))
let vbc_a = max(vbc_a, vecmax(v(q1p)-v(xd1.mp)))
let vbc_a = max(vbc_a, vecmax(v(q1n)-v(xd1.mn)))
let vbc_a = max(vbc_a, vecmax(v(xd1.mp)-v(q1n)))
let vbc_a = max(vbc_a, vecmax(v(xd1.mn)-v(q1p)))
let vbc_a = max(vbc_a, vecmax(abs(v(xd1.mp)-v(xd1.mn))))
let vbc_a = max(vbc_a, vecmax(abs(v(q1p)-v(q1n))))
let vbc_b = vecmax(v(xd2.ckp1)-v(xd2.mt))
let vbc_b = max(vbc_b, vecmax(v(xd2.ckn1)-v(xd2.mh)))
let vbc_b = max(vbc_b, vecmax(v(xd2.ckn1)-v(xd2.st)))
let vbc_b = max(vbc_b, vecmax(v(xd2.ckp1)-v(xd2.sh)))
let vbc_b = max(vbc_b, vecmax(v(q2p)-v(xd2.mp)))
let vbc_b = max(vbc_b, vecmax(v(q2n)-v(xd2.mn)))
let vbc_b = max(vbc_b, vecmax(v(xd2.mp)-v(q2n)))
let vbc_b = max(vbc_b, vecmax(v(xd2.mn)-v(q2p)))
let vbc_b = max(vbc_b, vecmax(abs(v(xd2.mp)-v(xd2.mn))))
let vbc_b = max(vbc_b, vecmax(abs(v(q2p)-v(q2n))))
let vbc_div2a_mv = 1e3*vbc_a
let vbc_div2b_mv = 1e3*vbc_b
let vbc_max_mv = 1e3*max(vbc_a, vbc_b)
echo "vbc_div2a_mv = $&vbc_div2a_mv"
echo "vbc_div2b_mv = $&vbc_div2b_mv"
echo "vbc_max_mv = $&vbc_max_mv"
* supply currents over two whole DIV periods
let i25 = 0
let i12 = 0
let ib = 0
let id1 = 0
let id2 = 0
let ic25 = 0
let ic12 = 0
let idv = 0
meas tran i25 avg i(vdd25) from=$&tdv1 to=$&tdv2
meas tran i12 avg i(vdd12) from=$&tdv1 to=$&tdv2
meas tran ib avg i(vmb) from=$&tdv1 to=$&tdv2
meas tran id1 avg i(vmd1) from=$&tdv1 to=$&tdv2
meas tran id2 avg i(vmd2) from=$&tdv1 to=$&tdv2
meas tran ic25 avg i(vmc) from=$&tdv1 to=$&tdv2
meas tran ic12 avg i(vmc12) from=$&tdv1 to=$&tdv2
meas tran idv avg i(vmdv) from=$&tdv1 to=$&tdv2
let i_vdd25_ma = -1e3*i25
let i_vdd12_ma = -1e3*i12
let i_cmlbuf_ma = 1e3*ib
let i_div2a_ma = 1e3*id1
let i_div2b_ma = 1e3*id2
let i_cml2cmos_25_ma = 1e3*ic25
let i_cml2cmos_12_ma = 1e3*ic12
let i_div48_ma = 1e3*idv
if tdv2 < 0
  let i_vdd25_ma = -1
  let i_vdd12_ma = -1
  let i_cmlbuf_ma = -1
  let i_div2a_ma = -1
  let i_div2b_ma = -1
  let i_cml2cmos_25_ma = -1
  let i_cml2cmos_12_ma = -1
  let i_div48_ma = -1
end
echo "i_vdd25_ma = $&i_vdd25_ma"
echo "i_vdd12_ma = $&i_vdd12_ma"
echo "i_cmlbuf_ma = $&i_cmlbuf_ma"
echo "i_div2a_ma = $&i_div2a_ma"
echo "i_div2b_ma = $&i_div2b_ma"
echo "i_cml2cmos_25_ma = $&i_cml2cmos_25_ma"
echo "i_cml2cmos_12_ma = $&i_cml2cmos_12_ma"
echo "i_div48_ma = $&i_div48_ma"

* ===== 3. first div2 against input frequency: 6 ns each, 50 steps a cycle =====
* divides right: 6 output periods from the 4th rising crossing give fin / fout within 0.5% of 2,
* with at least 150 mV single-ended output swing; f_div2a_max_ghz is the highest input frequency
* up to which every tested one (3.2 GHz from run 2 included) divides right
set fmax = 3.2
set chain = 1
* 3.8 GHz
alterparam fin=3.8e9
reset
tran 5.263p 6n 0 5.263p
let vq1 = v(q1p)-v(q1n)
let u1 = -1
let u2 = -1
meas tran u1 when vq1=0 rise=4
meas tran u2 when vq1=0 rise=10
meas tran umax max v(q1p) from=3n to=6n
meas tran umin min v(q1p) from=3n to=6n
let ratio = 3.8e9*(u2-u1)/6
if u1 < 0
  let ratio = -1
end
let sw = 1e3*(umax-umin)
echo "ratio_div2a_3g8 = $&ratio"
echo "swing_mv_div2a_3g8 = $&sw"
let okv = 0
if abs(ratio-2) < 0.01
  if sw > 150
    let okv = 1
  end
end
let chv = $chain
if okv*chv > 0
  set fmax = 3.8
else
  set chain = 0
end
* 4.3 GHz
alterparam fin=4.3e9
reset
tran 4.651p 6n 0 4.651p
let vq1 = v(q1p)-v(q1n)
let u1 = -1
let u2 = -1
meas tran u1 when vq1=0 rise=4
meas tran u2 when vq1=0 rise=10
meas tran umax max v(q1p) from=3n to=6n
meas tran umin min v(q1p) from=3n to=6n
let ratio = 4.3e9*(u2-u1)/6
if u1 < 0
  let ratio = -1
end
let sw = 1e3*(umax-umin)
echo "ratio_div2a_4g3 = $&ratio"
echo "swing_mv_div2a_4g3 = $&sw"
let okv = 0
if abs(ratio-2) < 0.01
  if sw > 150
    let okv = 1
  end
end
let chv = $chain
if okv*chv > 0
  set fmax = 4.3
else
  set chain = 0
end
* 5.0 GHz
alterparam fin=5.0e9
reset
tran 4p 6n 0 4p
let vq1 = v(q1p)-v(q1n)
let u1 = -1
let u2 = -1
meas tran u1 when vq1=0 rise=4
meas tran u2 when vq1=0 rise=10
meas tran umax max v(q1p) from=3n to=6n
meas tran umin min v(q1p) from=3n to=6n
let ratio = 5.0e9*(u2-u1)/6
if u1 < 0
  let ratio = -1
end
let sw = 1e3*(umax-umin)
echo "ratio_div2a_5g0 = $&ratio"
echo "swing_mv_div2a_5g0 = $&sw"
let okv = 0
if abs(ratio-2) < 0.01
  if sw > 150
    let okv = 1
  end
end
let chv = $chain
if okv*chv > 0
  set fmax = 5.0
else
  set chain = 0
end
* 6.0 GHz
alterparam fin=6.0e9
reset
tran 3.333p 6n 0 3.333p
let vq1 = v(q1p)-v(q1n)
let u1 = -1
let u2 = -1
meas tran u1 when vq1=0 rise=4
meas tran u2 when vq1=0 rise=10
meas tran umax max v(q1p) from=3n to=6n
meas tran umin min v(q1p) from=3n to=6n
let ratio = 6.0e9*(u2-u1)/6
if u1 < 0
  let ratio = -1
end
let sw = 1e3*(umax-umin)
echo "ratio_div2a_6g0 = $&ratio"
echo "swing_mv_div2a_6g0 = $&sw"
let okv = 0
if abs(ratio-2) < 0.01
  if sw > 150
    let okv = 1
  end
end
let chv = $chain
if okv*chv > 0
  set fmax = 6.0
else
  set chain = 0
end
* 8.0 GHz
alterparam fin=8.0e9
reset
tran 2.5p 6n 0 2.5p
let vq1 = v(q1p)-v(q1n)
let u1 = -1
let u2 = -1
meas tran u1 when vq1=0 rise=4
meas tran u2 when vq1=0 rise=10
meas tran umax max v(q1p) from=3n to=6n
meas tran umin min v(q1p) from=3n to=6n
let ratio = 8.0e9*(u2-u1)/6
if u1 < 0
  let ratio = -1
end
let sw = 1e3*(umax-umin)
echo "ratio_div2a_8g0 = $&ratio"
echo "swing_mv_div2a_8g0 = $&sw"
let okv = 0
if abs(ratio-2) < 0.01
  if sw > 150
    let okv = 1
  end
end
let chv = $chain
if okv*chv > 0
  set fmax = 8.0
else
  set chain = 0
end
echo "f_div2a_max_ghz = $fmax"

* ===== 4. div48 codes at fck = 1.3 GHz, chain static =====
alterparam fin=3.2e9
alterparam ain=0
alterparam aoff=0.2
alterparam ack=1
reset
* the div2 take their clock through cap_cmim, so the input's offset does not hold them, and with no
* clock they run free: their bias is cut for this run
alter Ibd1 dc = 0
alter Ibd2 dc = 0
tran 15p 196.5n 0 15p
let vmt = 0.5*v(vdd12t)[0]
* code: measurement start (tA) and segment end (cycles at 1.3 GHz)
compose tas values 14 36 62 92 126 163 200 237
compose tends values 24 48 76 108 144 181 218 255
let k = 0
foreach c 0 1 2 3 4 7 5 6
  let tav = tas[k]/1.3e9
  let tev = tends[k]/1.3e9
  let w1 = -1
  let w2 = -1
  meas tran w1 when v(divt)=$&vmt rise=1 td=$&tav
  meas tran w2 when v(divt)=$&vmt rise=2 td=$&tav
  let na = (w2-w1)*1.3e9
  if w2 > tev
    let na = -1
  end
  if w1 < 0
    let na = -1
  end
  echo "n_sel$c = $&na"
  let k = k + 1
end

* ===== 5. div48 hold at the slowest D4: xt at 0.4 GHz, codes 4 to 7 (all N = 8), chain static =====
* every dynamic node floats for up to half a D4 period (1.25 ns); a node that droops shows as a wrong
* count or as DIV leaving its low level between pulses
alterparam fck=0.4e9
alterparam slow=1
reset
alter Ibd1 dc = 0
alter Ibd2 dc = 0
tran 20p 65n 0 20p
let vmt = 0.5*v(vdd12t)[0]
let w1 = -1
let w2 = -1
meas tran w1 when v(divt)=$&vmt rise=1 td=20n
meas tran w2 when v(divt)=$&vmt rise=2 td=20n
let n_slow = (w2-w1)*0.4e9
if w1 < 0
  let n_slow = -1
end
if w2 < 0
  let n_slow = -1
end
echo "n_slow = $&n_slow"
* DIV's highest level from one D4 cycle after a pulse to half a cycle before the next
let lo_from = w1 + 1.5/0.4e9
let lo_to = w2 - 0.5/0.4e9
let div_low_max_mv = -1
if n_slow > 0
  meas tran dlm max v(divt) from=$&lo_from to=$&lo_to
  let div_low_max_mv = 1e3*dlm
end
echo "div_low_max_mv = $&div_low_max_mv"
.endc
.end
