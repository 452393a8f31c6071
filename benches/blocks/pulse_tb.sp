pulse bench: window width over SEL, SMP/SMPB skew and edges, STB, MID, LATE (loaded by ccspd, 30 fF, 10 fF)
* REF: a stand-in of refrx's output (40 ps edges behind 150 ohm, about its driver's on-resistance).
* Figures print as name = number; a failed measurement prints its sentinel -1 and counts in meas_failures.
.param s2=1 s1=0 s0=0
vdd vdd 0 {vdd}
vref refs 0 PULSE(0 {vdd} 1n 40p 40p 5n 10n)
rref refs ref 150
vs2 sel2s 0 {vdd*s2}
vs1 sel1s 0 {vdd*s1}
vs0 sel0s 0 {vdd*s0}
* SEL comes from the logic's flops: 1 kohm stand-in for their output drivers
rs2 sel2s sel2 1k
rs1 sel1s sel1 1k
rs0 sel0s sel0 1k
xdut vdd 0 ref sel2 sel1 sel0 smp smpb stb mid late pulse
* loads: the real ccspd on SMP/SMPB (taps at 2.3 V behind 150 ohm, enabled), comparator clock, logic inputs
vtap tap 0 2.3
rtp tap rp 150
rtn tap rn 150
vcm vcms 0 {vdd/2}
rcm vcms vcm 5k
ccm vcm 0 2p
xld vdd 0 rp rn smp smpb vdd vcm sp sn ccspd
cstb stb 0 30f
cmid mid 0 10f
clate late 0 10f
.control
set wr_singlescale
setplot const
let wv = vector(8)
let skv = vector(8)
let sbv = vector(8)
let stbv = vector(8)
let midv = vector(8)
let latev = vector(8)
let srv = vector(8)
let sfv = vector(8)
let brv = vector(8)
let bfv = vector(8)
let nfail = 0
let k = 0
foreach c 0 1 2 3 4 5 6 7
  let b2 = floor($c/4)
  let b1 = floor($c/2) - 2*b2
  let b0 = $c - 4*b2 - 2*b1
  alterparam s2 = $&b2
  alterparam s1 = $&b1
  alterparam s0 = $&b0
  reset
  tran 1p 5n 0 2p
  let vh = v(vdd)[0]/2
  let vlo = v(vdd)[0]*0.2
  let vhi = v(vdd)[0]*0.8

  * sentinels: a measurement that fails leaves -1
  let t_ref = -1
  let t_sr = -1
  let t_sf = -1
  let t_bf = -1
  let t_br = -1
  let t_stb = -1
  let t_mid = -1
  let t_late = -1
  let t_sr1 = -1
  let t_sr2 = -1
  let t_sf1 = -1
  let t_sf2 = -1
  let t_br1 = -1
  let t_br2 = -1
  let t_bf1 = -1
  let t_bf2 = -1
  meas tran t_ref when v(ref)=vh rise=1
  meas tran t_sr when v(smp)=vh rise=1
  meas tran t_sf when v(smp)=vh fall=1
  meas tran t_bf when v(smpb)=vh fall=1
  meas tran t_br when v(smpb)=vh rise=1
  meas tran t_stb when v(stb)=vh rise=1
  meas tran t_mid when v(mid)=vh rise=1
  meas tran t_late when v(late)=vh rise=1
  meas tran t_sr1 when v(smp)=vlo rise=1
  meas tran t_sr2 when v(smp)=vhi rise=1
  meas tran t_sf1 when v(smp)=vhi fall=1
  meas tran t_sf2 when v(smp)=vlo fall=1
  meas tran t_br1 when v(smpb)=vlo rise=1
  meas tran t_br2 when v(smpb)=vhi rise=1
  meas tran t_bf1 when v(smpb)=vhi fall=1
  meas tran t_bf2 when v(smpb)=vlo fall=1
  let ok = 1
  if t_ref < 0 | t_sr < 0 | t_sf < 0 | t_bf < 0 | t_br < 0 | t_stb < 0 | t_mid < 0 | t_late < 0
    let ok = 0
  end
  if t_sr1 < 0 | t_sr2 < 0 | t_sf1 < 0 | t_sf2 < 0 | t_br1 < 0 | t_br2 < 0 | t_bf1 < 0 | t_bf2 < 0
    let ok = 0
  end

  * window and skew at 50 %, edges 20 to 80 %
  let w = (t_sf - t_sr)*1e12
  let sk1 = abs(t_bf - t_sr)*1e12
  let sk2 = abs(t_br - t_sf)*1e12
  let sk = sk1
  if sk2 > sk1
    let sk = sk2
  end
  let sbl = (t_sr - t_ref)*1e12
  let st = (t_stb - t_sf)*1e9
  let mi = (t_mid - t_ref)*1e9
  let la = (t_late - t_mid)*1e9
  let esr = (t_sr2 - t_sr1)*1e12
  let esf = (t_sf2 - t_sf1)*1e12
  let ebr = (t_br2 - t_br1)*1e12
  let ebf = (t_bf2 - t_bf1)*1e12
  if ok = 0
    let w = -1
    let sk = -1
    let sbl = -1
    let st = -1
    let mi = -1
    let la = -1
    let esr = -1
    let esf = -1
    let ebr = -1
    let ebf = -1
  end
  set vok = "$&ok"
  set vw = "$&w"
  set vsk = "$&sk"
  set vsb = "$&sbl"
  set vst = "$&st"
  set vmi = "$&mi"
  set vla = "$&la"
  set vsr = "$&esr"
  set vsf = "$&esf"
  set vbr = "$&ebr"
  set vbf = "$&ebf"
  set tp = $curplot
  setplot const
  let nfail = nfail + 1 - $vok
  let wv[k] = $vw
  let skv[k] = $vsk
  let sbv[k] = $vsb
  let stbv[k] = $vst
  let midv[k] = $vmi
  let latev[k] = $vla
  let srv[k] = $vsr
  let sfv[k] = $vsf
  let brv[k] = $vbr
  let bfv[k] = $vbf
  let k = k + 1
  setplot $tp
end

setplot const
let w0 = wv[0]
let w1 = wv[1]
let w2 = wv[2]
let w3 = wv[3]
let w4 = wv[4]
let w5 = wv[5]
let w6 = wv[6]
let w7 = wv[7]
let skm = vecmax(skv)
let stbmin = vecmin(stbv)
let stbmax = vecmax(stbv)
let midmin = vecmin(midv)
let latemin = vecmin(latev)
let ref_to_smp = sbv[4]
let srm = vecmax(srv)
let sfm = vecmax(sfv)
let brm = vecmax(brv)
let bfm = vecmax(bfv)
if nfail > 0
  let skm = -1
  let stbmin = -1
  let stbmax = -1
  let midmin = -1
  let latemin = -1
  let srm = -1
  let sfm = -1
  let brm = -1
  let bfm = -1
end
echo "width_sel0_ps = $&w0"
echo "width_sel1_ps = $&w1"
echo "width_sel2_ps = $&w2"
echo "width_sel3_ps = $&w3"
echo "width_sel4_ps = $&w4"
echo "width_sel5_ps = $&w5"
echo "width_sel6_ps = $&w6"
echo "width_sel7_ps = $&w7"
echo "smp_skew_ps = $&skm"
echo "ref_to_smp_ps = $&ref_to_smp"
echo "stb_after_window_min_ns = $&stbmin"
echo "stb_after_window_max_ns = $&stbmax"
echo "mid_ns = $&midmin"
echo "late_ns = $&latemin"
echo "smp_rise_ps = $&srm"
echo "smp_fall_ps = $&sfm"
echo "smpb_rise_ps = $&brm"
echo "smpb_fall_ps = $&bfm"
echo "meas_failures = $&nfail"
.endc
.end
