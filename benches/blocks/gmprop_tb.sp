gmprop dev bench: Gm per TRIM, Iq, linear range, large signal, offset, input capacitance, supply current
* SP/SN from the detector stand-in: 0.6 V common mode +/- vdiff/2, each through 10 kohm.
* CTRL held at 2.1 V by a 2.5 V-rail source (dev stand-in for the ring's summing node).
* IB: 10 uA sourced into the pin (stand-in for bias's PMOS output), fed from its own rail so that
* idd12 is gmprop's own draw. TRIM bits from 1.2 V sources through 1 kohm (static here).

.csparam vddc = {vdd}
.csparam vdd25c = {vdd25}

vdd12 VDD12 0 {vdd}
vddb VDDB 0 {vdd}
vdd25 VDD25 0 {vdd25}

* bias stand-in: 10 uA into IB
ibias VDDB IB 10u

* differential drive around 0.6 V common mode
vcm CM 0 0.6
vdn VDN 0 0 ac 0
esp SPS CM VDN 0 0.5
esn SNS CM VDN 0 -0.5
vacp SPA SPS 0 ac 0
vacn SNA SNS 0 ac 0
rsp SPA SP 10k
rsn SNA SN 10k

* TRIM bits (set per code by alter in .control)
vt3 T3S 0 0
vt2 T2S 0 0
vt1 T1S 0 0
vt0 T0S 0 0
rt3 T3S TRIM3 1k
rt2 T2S TRIM2 1k
rt1 T1S TRIM1 1k
rt0 T0S TRIM0 1k

* CTRL held at 2.1 V from the 2.5 V rail: a divider-like stand-in would move with the sunk
* current; a source is used so that Iout is read directly (ring load is tested in the ring bench)
vctrl CTRLS 0 2.1
rctrl CTRLS CTRL 1

xdut VDD12 VDD25 0 SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL gmprop

.control
set num_threads=1
let vddv = vddc
let ncode = 16
let gm = vector(16)
let iq0 = vector(16)
let iout0 = vector(241)
let iout7 = vector(241)
let iout15 = vector(241)
let vd7 = vector(241)
let code = 0
* --- DC sweeps: vdiff from -0.3 to +0.3 V at each TRIM code
while code < ncode
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 4*b3 - 2*b2
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*vddv
  let v2 = b2*vddv
  let v1 = b1*vddv
  let v0 = b0*vddv
  alter vt3 dc = v3
  alter vt2 dc = v2
  alter vt1 dc = v1
  alter vt0 dc = v0
  dc vdn -0.3 0.3 0.0025
  let iout = -i(vctrl)
  * vdiff index: -0.3 + 0.0025*n ; 0 at n = 120, +/-10 mV at n = 116, 124
  let gm[code] = (iout[124] - iout[116]) / 0.02
  let iq0[code] = iout[120]
  * copy the curves into the const plot's vectors (a plot's own vectors die with it)
  let n = 0
  while n < 241
    if code = 0
      let iout0[n] = iout[n]
    end
    if code = 7
      let iout7[n] = iout[n]
      let vd7[n] = v(vdn)[n]
    end
    if code = 15
      let iout15[n] = iout[n]
    end
    let n = n + 1
  end
  let code = code + 1
end

* --- Gm per code (uA/V), ratio to TRIM 7, step ratio
let gmu = gm*1e6
let k = 0
while k < 16
  let r = gm[k]/gm[7]
  let g = gmu[k]
  echo "gm_ua_per_v_code$&k = $&g"
  echo "gm_ratio_code$&k = $&r"
  let k = k + 1
end
let gm0 = gmu[0]
let gm7 = gmu[7]
let gm15 = gmu[15]
print gm0 gm7 gm15
echo "gm_ua_per_v_trim0 = $&gm0"
echo "gm_ua_per_v_trim7 = $&gm7"
echo "gm_ua_per_v_trim15 = $&gm15"
let r0 = gm[0]/gm[7]
let r15 = gm[15]/gm[7]
echo "gm_ratio_trim0 = $&r0"
echo "gm_ratio_trim15 = $&r15"
* worst deviation of the step ratio from 1.1 (percent)
let worst = 0
let k = 1
while k < 16
  let st = gm[k]/gm[k-1]
  let dev = abs(st/1.1 - 1)*100
  if dev > worst
    let worst = dev
  end
  let k = k + 1
end
echo "trim_step_err_worst_pct = $&worst"

* --- Iq at zero input, TRIM 7
let iq = iq0[7]*1e6
echo "iq_ua = $&iq"
let iqspread = (vecmax(iq0) - vecmin(iq0))*1e6
echo "iq_spread_over_trim_ua = $&iqspread"

* --- offset: where the TRIM 0 and TRIM 15 curves cross (Iq source and mirrors drop out)
let dd = iout15 - iout0
let n = 1
let vos = 1
while n < 241
  if dd[n-1] < 0
    if dd[n] >= 0
      let vos = vd7[n-1] + 0.0025*(0 - dd[n-1])/(dd[n] - dd[n-1])
    end
  end
  let n = n + 1
end
let vosmv = vos*1000
echo "offset_mv = $&vosmv"

* --- linear range at TRIM 7 and TRIM 15: smallest |vdiff| where the local Gm falls 10% below Gm(0)
let lin7 = 0.3
let lin15 = 0.3
let n = 121
while n < 240
  let gl = (iout7[n+1] - iout7[n-1])/0.005
  let gr = (iout7[240-n+1] - iout7[240-n-1])/0.005
  if gl < 0.9*gm[7]
    if abs(vd7[n]) < lin7
      let lin7 = abs(vd7[n])
    end
  end
  if gr < 0.9*gm[7]
    if abs(vd7[240-n]) < lin7
      let lin7 = abs(vd7[240-n])
    end
  end
  let gl = (iout15[n+1] - iout15[n-1])/0.005
  let gr = (iout15[240-n+1] - iout15[240-n-1])/0.005
  if gl < 0.9*gm[15]
    if abs(vd7[n]) < lin15
      let lin15 = abs(vd7[n])
    end
  end
  if gr < 0.9*gm[15]
    if abs(vd7[240-n]) < lin15
      let lin15 = abs(vd7[240-n])
    end
  end
  let n = n + 1
end
let lin7mv = lin7*1000
let lin15mv = lin15*1000
echo "linear_range_mv_trim7 = $&lin7mv"
echo "linear_range_mv_trim15 = $&lin15mv"

* --- TRIM 7 for the rest
alter vt3 dc = 0
alter vt2 dc = vddv
alter vt1 dc = vddv
alter vt0 dc = vddv

* --- large signal at TRIM 7: vdiff from -2 to +2 V about the 0.6 V common mode
dc vdn -2 2 0.01
let iw = -i(vctrl) - iq0[7]
let vw = v(vdn)
wrdata gmprop_curve_trim7.txt iw
* linear range: the first |vdiff| on each side where the current leaves Gm vdiff by 10%
let linpos = 2
let n = 201
while n < 401
  let ideal = gm[7]*vw[n]
  if abs(iw[n] - ideal) > 0.1*abs(ideal)
    if vw[n] < linpos
      let linpos = vw[n]
    end
  end
  let n = n + 1
end
let linneg = 2
let n = 199
while n >= 0
  let ideal = gm[7]*vw[n]
  if abs(iw[n] - ideal) > 0.1*abs(ideal)
    if abs(vw[n]) < linneg
      let linneg = abs(vw[n])
    end
  end
  let n = n - 1
end
let linposmv = linpos*1000
let linnegmv = linneg*1000
let linwide = linpos
if linneg < linpos
  let linwide = linneg
end
let linwidemv = linwide*1000
echo "linear_range_pos_mv_trim7 = $&linposmv"
echo "linear_range_neg_mv_trim7 = $&linnegmv"
echo "linear_range_wide_mv_trim7 = $&linwidemv"
* current above Iq at +/-0.8 V and +/-2 V (index = (vdiff + 2) / 0.01)
let ip08 = iw[280]*1e6
let in08 = iw[120]*1e6
let ip2 = iw[400]*1e6
let in2 = iw[0]*1e6
echo "iout_p0v8_ua = $&ip08"
echo "iout_n0v8_ua = $&in08"
echo "iout_p2v_ua = $&ip2"
echo "iout_n2v_ua = $&in2"
let imax = vecmax(iw)*1e6
let imin = vecmin(iw)*1e6
echo "iout_max_ua = $&imax"
echo "iout_min_ua = $&imin"

* --- Iq against the CTRL voltage (1.8 to 2.4 V), zero input
dc vctrl 1.8 2.4 0.1
let ic = -i(vctrl)
let dic = (vecmax(ic) - vecmin(ic))*1e6
echo "iq_change_ctrl_1v8_2v4_ua = $&dic"

* --- supply current at zero input, TRIM 7
op
let idd = -i(vdd12)*1e6
let iddt = idd + 10
echo "idd12_ua = $&idd"
echo "idd12_with_ib_ua = $&iddt"
let vsa = v(xdut.a)
let vga = v(xdut.ga)
let vca = v(xdut.ca)
let vta = v(xdut.ta)
let vda = v(xdut.da)
echo "node_ga_v = $&vga"
echo "node_ca_v = $&vca"
echo "node_ta_v = $&vta"
echo "node_da_v = $&vda"
let vsb = v(xdut.b)
let vcg = v(xdut.cg)
let vnx = v(xdut.nx)
echo "node_a_v = $&vsa"
echo "node_cg_v = $&vcg"
echo "node_nx_v = $&vnx"

* --- input capacitance at 10 MHz: SP driven through its 10 kohm, SN held (as the detector's node
* sees it), then differential; C = Im(Iin / V(SP)) / (2 pi f)
alter vacp ac = 1
ac lin 1 10meg 10meg
let iin = (v(spa) - v(sp))/10k
let y = iin/v(sp)
let cin = imag(y)/(2*pi*10e6)*1e15
let cinr = real(cin)
echo "cin_sp_ff = $&cinr"
ac lin 1 100meg 100meg
let iin = (v(spa) - v(sp))/10k
let y = iin/v(sp)
let cin = imag(y)/(2*pi*100e6)*1e15
let cinr = real(cin)
echo "cin_sp_100mhz_ff = $&cinr"
ac lin 1 10meg 10meg
alter vacn ac = -1
ac lin 1 10meg 10meg
let iin = (v(spa) - v(sp))/10k
let y = iin/v(sp)
let cin = imag(y)/(2*pi*10e6)*1e15
let cinr = real(cin)
echo "cin_sp_diff_ff = $&cinr"
* Gm bandwidth: output current against differential input, 1 MHz to 10 GHz (-3 dB point)
ac dec 20 1meg 10g
let gac = abs(i(vctrl)/(v(sp) - v(sn)))
let g0 = gac[0]
meas ac f3db when gac = 0.7071*g0 fall=1
let f3 = f3db/1e6
echo "gm_bw_mhz = $&f3"
.endc
.end
