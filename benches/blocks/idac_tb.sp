idac dev bench: static codes, DNL, RC pole, bypassed settling, supply current
* T bits: each from a source through 1 kohm, with 100 ps linear edges. The sources are built from
* three control nodes: code before (CA), code after (CB), and the edge fraction FR (0 to 1 in 100 ps
* at 20 ns):
* bit k = vdd * ( [k < CA] (1 - FR) + [k < CB] FR ), so every bit that changes shares the same edge.
* CTRL held at 2.1 V by a source on the 2.5 V rail (dev stand-in for the ring's node).
* IB: 20 uA sourced into the pin (stand-in for bias), from its own rail.

vdd12 VDD12 0 {vdd}
vddb VDDB 0 {vdd}
ibias VDDB IB 20u
vctrl CTRLS 0 2.1
rctrl CTRLS CTRL 1

vca CA 0 0
vcb CB 0 0
vfr FR 0 pwl(0 0 20n 0 20.1n 1)
vbyp BYPS 0 0
rbyp BYPS RCBYP 1k
bt0 T0S 0 v = {vdd} * ( (v(ca) > 0.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 0.5 ? 1 : 0)*v(fr) )
rt0 T0S T0 1k
bt1 T1S 0 v = {vdd} * ( (v(ca) > 1.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 1.5 ? 1 : 0)*v(fr) )
rt1 T1S T1 1k
bt2 T2S 0 v = {vdd} * ( (v(ca) > 2.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 2.5 ? 1 : 0)*v(fr) )
rt2 T2S T2 1k
bt3 T3S 0 v = {vdd} * ( (v(ca) > 3.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 3.5 ? 1 : 0)*v(fr) )
rt3 T3S T3 1k
bt4 T4S 0 v = {vdd} * ( (v(ca) > 4.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 4.5 ? 1 : 0)*v(fr) )
rt4 T4S T4 1k
bt5 T5S 0 v = {vdd} * ( (v(ca) > 5.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 5.5 ? 1 : 0)*v(fr) )
rt5 T5S T5 1k
bt6 T6S 0 v = {vdd} * ( (v(ca) > 6.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 6.5 ? 1 : 0)*v(fr) )
rt6 T6S T6 1k
bt7 T7S 0 v = {vdd} * ( (v(ca) > 7.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 7.5 ? 1 : 0)*v(fr) )
rt7 T7S T7 1k
bt8 T8S 0 v = {vdd} * ( (v(ca) > 8.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 8.5 ? 1 : 0)*v(fr) )
rt8 T8S T8 1k
bt9 T9S 0 v = {vdd} * ( (v(ca) > 9.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 9.5 ? 1 : 0)*v(fr) )
rt9 T9S T9 1k
bt10 T10S 0 v = {vdd} * ( (v(ca) > 10.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 10.5 ? 1 : 0)*v(fr) )
rt10 T10S T10 1k
bt11 T11S 0 v = {vdd} * ( (v(ca) > 11.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 11.5 ? 1 : 0)*v(fr) )
rt11 T11S T11 1k
bt12 T12S 0 v = {vdd} * ( (v(ca) > 12.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 12.5 ? 1 : 0)*v(fr) )
rt12 T12S T12 1k
bt13 T13S 0 v = {vdd} * ( (v(ca) > 13.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 13.5 ? 1 : 0)*v(fr) )
rt13 T13S T13 1k
bt14 T14S 0 v = {vdd} * ( (v(ca) > 14.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 14.5 ? 1 : 0)*v(fr) )
rt14 T14S T14 1k
bt15 T15S 0 v = {vdd} * ( (v(ca) > 15.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 15.5 ? 1 : 0)*v(fr) )
rt15 T15S T15 1k
bt16 T16S 0 v = {vdd} * ( (v(ca) > 16.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 16.5 ? 1 : 0)*v(fr) )
rt16 T16S T16 1k
bt17 T17S 0 v = {vdd} * ( (v(ca) > 17.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 17.5 ? 1 : 0)*v(fr) )
rt17 T17S T17 1k
bt18 T18S 0 v = {vdd} * ( (v(ca) > 18.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 18.5 ? 1 : 0)*v(fr) )
rt18 T18S T18 1k
bt19 T19S 0 v = {vdd} * ( (v(ca) > 19.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 19.5 ? 1 : 0)*v(fr) )
rt19 T19S T19 1k
bt20 T20S 0 v = {vdd} * ( (v(ca) > 20.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 20.5 ? 1 : 0)*v(fr) )
rt20 T20S T20 1k
bt21 T21S 0 v = {vdd} * ( (v(ca) > 21.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 21.5 ? 1 : 0)*v(fr) )
rt21 T21S T21 1k
bt22 T22S 0 v = {vdd} * ( (v(ca) > 22.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 22.5 ? 1 : 0)*v(fr) )
rt22 T22S T22 1k
bt23 T23S 0 v = {vdd} * ( (v(ca) > 23.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 23.5 ? 1 : 0)*v(fr) )
rt23 T23S T23 1k
bt24 T24S 0 v = {vdd} * ( (v(ca) > 24.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 24.5 ? 1 : 0)*v(fr) )
rt24 T24S T24 1k
bt25 T25S 0 v = {vdd} * ( (v(ca) > 25.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 25.5 ? 1 : 0)*v(fr) )
rt25 T25S T25 1k
bt26 T26S 0 v = {vdd} * ( (v(ca) > 26.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 26.5 ? 1 : 0)*v(fr) )
rt26 T26S T26 1k
bt27 T27S 0 v = {vdd} * ( (v(ca) > 27.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 27.5 ? 1 : 0)*v(fr) )
rt27 T27S T27 1k
bt28 T28S 0 v = {vdd} * ( (v(ca) > 28.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 28.5 ? 1 : 0)*v(fr) )
rt28 T28S T28 1k
bt29 T29S 0 v = {vdd} * ( (v(ca) > 29.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 29.5 ? 1 : 0)*v(fr) )
rt29 T29S T29 1k
bt30 T30S 0 v = {vdd} * ( (v(ca) > 30.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 30.5 ? 1 : 0)*v(fr) )
rt30 T30S T30 1k
bt31 T31S 0 v = {vdd} * ( (v(ca) > 31.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 31.5 ? 1 : 0)*v(fr) )
rt31 T31S T31 1k
bt32 T32S 0 v = {vdd} * ( (v(ca) > 32.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 32.5 ? 1 : 0)*v(fr) )
rt32 T32S T32 1k
bt33 T33S 0 v = {vdd} * ( (v(ca) > 33.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 33.5 ? 1 : 0)*v(fr) )
rt33 T33S T33 1k
bt34 T34S 0 v = {vdd} * ( (v(ca) > 34.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 34.5 ? 1 : 0)*v(fr) )
rt34 T34S T34 1k
bt35 T35S 0 v = {vdd} * ( (v(ca) > 35.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 35.5 ? 1 : 0)*v(fr) )
rt35 T35S T35 1k
bt36 T36S 0 v = {vdd} * ( (v(ca) > 36.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 36.5 ? 1 : 0)*v(fr) )
rt36 T36S T36 1k
bt37 T37S 0 v = {vdd} * ( (v(ca) > 37.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 37.5 ? 1 : 0)*v(fr) )
rt37 T37S T37 1k
bt38 T38S 0 v = {vdd} * ( (v(ca) > 38.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 38.5 ? 1 : 0)*v(fr) )
rt38 T38S T38 1k
bt39 T39S 0 v = {vdd} * ( (v(ca) > 39.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 39.5 ? 1 : 0)*v(fr) )
rt39 T39S T39 1k
bt40 T40S 0 v = {vdd} * ( (v(ca) > 40.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 40.5 ? 1 : 0)*v(fr) )
rt40 T40S T40 1k
bt41 T41S 0 v = {vdd} * ( (v(ca) > 41.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 41.5 ? 1 : 0)*v(fr) )
rt41 T41S T41 1k
bt42 T42S 0 v = {vdd} * ( (v(ca) > 42.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 42.5 ? 1 : 0)*v(fr) )
rt42 T42S T42 1k
bt43 T43S 0 v = {vdd} * ( (v(ca) > 43.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 43.5 ? 1 : 0)*v(fr) )
rt43 T43S T43 1k
bt44 T44S 0 v = {vdd} * ( (v(ca) > 44.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 44.5 ? 1 : 0)*v(fr) )
rt44 T44S T44 1k
bt45 T45S 0 v = {vdd} * ( (v(ca) > 45.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 45.5 ? 1 : 0)*v(fr) )
rt45 T45S T45 1k
bt46 T46S 0 v = {vdd} * ( (v(ca) > 46.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 46.5 ? 1 : 0)*v(fr) )
rt46 T46S T46 1k
bt47 T47S 0 v = {vdd} * ( (v(ca) > 47.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 47.5 ? 1 : 0)*v(fr) )
rt47 T47S T47 1k
bt48 T48S 0 v = {vdd} * ( (v(ca) > 48.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 48.5 ? 1 : 0)*v(fr) )
rt48 T48S T48 1k
bt49 T49S 0 v = {vdd} * ( (v(ca) > 49.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 49.5 ? 1 : 0)*v(fr) )
rt49 T49S T49 1k
bt50 T50S 0 v = {vdd} * ( (v(ca) > 50.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 50.5 ? 1 : 0)*v(fr) )
rt50 T50S T50 1k
bt51 T51S 0 v = {vdd} * ( (v(ca) > 51.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 51.5 ? 1 : 0)*v(fr) )
rt51 T51S T51 1k
bt52 T52S 0 v = {vdd} * ( (v(ca) > 52.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 52.5 ? 1 : 0)*v(fr) )
rt52 T52S T52 1k
bt53 T53S 0 v = {vdd} * ( (v(ca) > 53.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 53.5 ? 1 : 0)*v(fr) )
rt53 T53S T53 1k
bt54 T54S 0 v = {vdd} * ( (v(ca) > 54.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 54.5 ? 1 : 0)*v(fr) )
rt54 T54S T54 1k
bt55 T55S 0 v = {vdd} * ( (v(ca) > 55.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 55.5 ? 1 : 0)*v(fr) )
rt55 T55S T55 1k
bt56 T56S 0 v = {vdd} * ( (v(ca) > 56.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 56.5 ? 1 : 0)*v(fr) )
rt56 T56S T56 1k
bt57 T57S 0 v = {vdd} * ( (v(ca) > 57.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 57.5 ? 1 : 0)*v(fr) )
rt57 T57S T57 1k
bt58 T58S 0 v = {vdd} * ( (v(ca) > 58.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 58.5 ? 1 : 0)*v(fr) )
rt58 T58S T58 1k
bt59 T59S 0 v = {vdd} * ( (v(ca) > 59.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 59.5 ? 1 : 0)*v(fr) )
rt59 T59S T59 1k
bt60 T60S 0 v = {vdd} * ( (v(ca) > 60.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 60.5 ? 1 : 0)*v(fr) )
rt60 T60S T60 1k
bt61 T61S 0 v = {vdd} * ( (v(ca) > 61.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 61.5 ? 1 : 0)*v(fr) )
rt61 T61S T61 1k
bt62 T62S 0 v = {vdd} * ( (v(ca) > 62.5 ? 1 : 0)*(1 - v(fr)) + (v(cb) > 62.5 ? 1 : 0)*v(fr) )
rt62 T62S T62 1k

xdut VDD12 0 IB RCBYP CTRL T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 idac

.csparam vddc = {vdd}
.control
set num_threads=1
let vddv = vddc
* ---- static transfer: every code, bypass on (DC: the RC does not matter)
alter vbyp dc = vddv
dc vca 0 63 1
let iout = -i(vctrl)*1e6
let i0 = iout[0]
let i1 = iout[1]
let i32 = iout[32]
let i62 = iout[62]
let i63 = iout[63]
echo "i_code0_ua = $&i0"
echo "i_code1_ua = $&i1"
echo "i_code32_ua = $&i32"
echo "i_code62_ua = $&i62"
echo "i_code63_ua = $&i63"
let lsb = (i63 - i0)/63
echo "lsb_ua = $&lsb"
let fserr = (i63/252 - 1)*100
echo "full_scale_err_pct = $&fserr"
let dnlw = 0
let inlw = 0
let mono = 1
let k = 0
while k < 63
  let st = iout[k+1] - iout[k]
  let dn = abs(st/lsb - 1)
  if dn > dnlw
    let dnlw = dn
  end
  if st <= 0
    let mono = 0
  end
  let in = abs((iout[k] - i0)/lsb - k)
  if in > inlw
    let inlw = in
  end
  let k = k + 1
end
echo "dnl_worst_lsb = $&dnlw"
echo "inl_worst_lsb = $&inlw"
echo "monotonic = $&mono"

* ---- supply current at code 32
alter vca dc = 32
alter vcb dc = 32
op
let idd = -i(vdd12)*1e6
echo "idd12_code32_ua = $&idd"
let vx = v(xdut.x)
let vz = v(xdut.z)
let vcg = v(xdut.cg)
echo "node_x_v = $&vx"
echo "node_z_v = $&vz"
echo "node_cg_v = $&vcg"

* ---- RC pole: one-cell step 32 -> 33 at 20 ns with the bypass off
alter vbyp dc = 0
alter vcb dc = 33
tran 0.1n 3u 0 2n
let io = -i(vctrl)*1e6
meas tran ia find io at=19n
meas tran ib find io at=2.99u
let i63p = ia + 0.632*(ib - ia)
meas tran t63 when io = i63p cross=last
let tau = t63 - 20n
let fp = 1/(2*pi*tau)/1e6
echo "rc_step_ua = $&ib"
let dstep = ib - ia
echo "rc_step_delta_ua = $&dstep"
echo "rc_tau_ns = $&tau"
echo "rc_pole_mhz = $&fp"

* ---- bypassed settling: 8 -> 56 at 20 ns (acquisition-size step), to 0.5 LSB of the final value
alter vbyp dc = vddv
alter vca dc = 8
alter vcb dc = 56
tran 5p 200n 0 50p
let io = -i(vctrl)*1e6
meas tran ifin find io at=199n
* latest time outside the band
let bad = (abs(io - ifin) gt 2) * time
let ts = vecmax(bad)
let tsn = (ts - 20n)*1e9
echo "settle_byp_8to56_ns = $&tsn"
* one-cell step 32 -> 33, bypassed, to 0.1 LSB
alter vca dc = 32
alter vcb dc = 33
tran 5p 200n 0 50p
let io = -i(vctrl)*1e6
meas tran ifin find io at=199n
let bad = (abs(io - ifin) gt 0.4) * time
let ts = vecmax(bad)
let tsn = (ts - 20n)*1e9
echo "settle_byp_1cell_ns = $&tsn"
.endc
.end
