det bench: refrx + pulse + ccspd, detector gain over ring phase, leak, node capacitance, kick
* REFIN: 100 MHz, 0 to 1.2 V from a 50 ohm source, edges 200 ps 10-90 % (250 ps 0-100 %). It starts at
* its mean (0.6 V) so that refrx's AC coupling starts settled; rising edges at 3, 13, 23, 33 ns.
* Ring tap: 3.2 GHz differential sine, 0.2 V amplitude single-ended around 2.3 V, behind 150 ohm.
* Figures come from the third window (REF edge at 23 ns), after two windows of accumulation.
* Phase points -90, -30, -10, 0, +10, +30, +90 degrees, one transient each, after a short run that
* locates the window; then PDEN low at -90, 0, -30, +90, +30 degrees. The PDEN-low residual is the
* worst |SP - SN| held, from the second window's end to 19.9 ns.
* Ring phase phi: the time of RP-RN's rising zero crossing at the pins less the window centre (SMP at
* half VDD12, mean of rise and fall), times 2 pi f. Positive: ring late.
.param fring=3.2e9 pden=1 refamp=1.2
vdd vdd 0 {vdd}
vrefin refs 0 PWL(0 {refamp/2} 0.5n {refamp/2} 0.75n 0 3n 0 3.25n {refamp} 8n {refamp} 8.25n 0 13n 0) r=3n
rrefin refs refin 50
* ring tap sources; the phase is set by the .control loop
vrp rps 0 SIN(2.3 0.2 {fring} 0 0 0)
vrn rns 0 SIN(2.3 0.2 {fring} 0 0 180)
rrp rps rpx 150
rrn rns rnx 150
vmrp rpx rp 0
vmrn rnx rn 0
* VCM: stand-in for bias's rppd divider output (5 kohm) with its decoupling cap
vcm vcms 0 {vdd/2}
rcm vcms vcm 5k
ccm vcm 0 2p
* PDEN and SEL from the logic's flops: 1 kohm stand-in for their output drivers. SEL = 4 (N = 32).
vpden pdens 0 {vdd*pden}
rpden pdens pden 1k
rsel2 vdd sel2 1k
rsel1 sel1 0 1k
rsel0 sel0 0 1k

xrx vdd 0 refin ref refb refrx
xpu vdd 0 ref sel2 sel1 sel0 smp smpb stb mid late pulse
xpd vdd 0 rp rn smp smpb pden vcm sp sn ccspd
* loads: the logic's REF clock root and REFB input; comparator clock; lock-watch flops
cref ref 0 20f
crefb refb 0 10f
cstb stb 0 30f
cmid mid 0 10f
clate late 0 10f
* gmprop's (about 7 fF more than before) and the comparator's inputs on SP and SN
csp sp 0 12f
csn sn 0 12f
* charge injection for the node capacitance: +2 fC into SP and -2 fC from SN at 20 ns; it is switched
* on only in the run with PDEN low (SP = SN = VCM, quiet between windows)
iinjp 0 sp PULSE(0 {20u*(1-pden)} 20n 10p 10p 90p 1)
iinjn sn 0 PULSE(0 {20u*(1-pden)} 20n 10p 10p 90p 1)

* reference copy of the detector for the kick: same taps, same hold state, switches never closed
rrp2 rps rp2x 150
rrn2 rns rn2x 150
vmrp2 rp2x rp2 0
vmrn2 rn2x rn2 0
xpd2 vdd 0 rp2 rn2 0 vdd pden vcm sp2 sn2 ccspd
csp2 sp2 0 5f
csn2 sn2 0 5f

* switch off-current check: a third copy in hold, SP and SN forced to VCM +/- 0.1 V, beside a lone
* leak resistor of the same drawing at 0.1 V
vtap3 tap3 0 2.3
xpd3 vdd 0 tap3 tap3 0 vdd vdd vcm3 sp3 sn3 ccspd
vcm3 vcm3 0 {vdd/2}
vfsp sp3 0 {vdd/2+0.1}
vfsn sn3 0 {vdd/2-0.1}
xrlone rl1 rl2 0 rppd w=0.5u l=103u
vrl1 rl1 0 {vdd/2+0.1}
vrl2 rl2 0 {vdd/2}

.control
set wr_singlescale
let tring = 1/3.2e9
let tstep = tring/50
* ---- off-current check at the operating point
op
let ir = -i(vrl1)
let isp = -i(vfsp)
let isn = i(vfsn)
let ioffp = abs(isp - ir)
let ioffn = abs(isn - ir)
let ioff = ioffp
if ioffn > ioffp
  let ioff = ioffn
end
let leak_to_off = ir/ioff
echo "leak_to_offcurrent_ratio = $&leak_to_off"
let ir_ua = ir*1e6
echo "leak_current_at_100mv_ua = $&ir_ua"
set vir = "$&ir"

* ---- calibration run: locate the window and the tap's crossing at source phase 0
setplot const
let phs = vector(7)
let vpks = vector(7)
let vavs = vector(7)
let kps = vector(7)
let kns = vector(7)
let cms = vector(7)
let k = 0
let p0 = 0
tran $&tstep 16n 0 $&tstep
let vh = v(vdd)[0]/2
meas tran tr2 when v(smp)=vh rise=2
meas tran tf2 when v(smp)=vh fall=2
let tc = (tr2 + tf2)/2
let tsrch = tc - tring/2
let vtap = v(rp) - v(rn)
meas tran tx when vtap=0 rise=1 td=$&tsrch
let phim = 360*(tx - tc)/tring
set vphim = "$&phim"
set vtc = "$&tc"
setplot const
let phcal = $vphim
* ---- phase sweep
foreach pt -90 -30 -10 0 10 30 90
  let psrc = 0 - ($pt - phcal)
  alter @vrp[sin] = [ 2.3 0.2 3.2e9 0 0 $&psrc ]
  let psrn = psrc + 180
  alter @vrn[sin] = [ 2.3 0.2 3.2e9 0 0 $&psrn ]
  tran $&tstep 34.5n 0 $&tstep
  let vh = v(vdd)[0]/2
  meas tran tr3 when v(smp)=vh rise=3
  meas tran tf3 when v(smp)=vh fall=3
  meas tran tr4 when v(smp)=vh rise=4
  let tc = (tr3 + tf3)/2
  let tsrch = tc - tring/2
  let vtap = v(rp) - v(rn)
  let vdif = v(sp) - v(sn)
  meas tran tx when vtap=0 rise=1 td=$&tsrch
  let ph = 360*(tx - tc)/tring
  let tpk = tf3 + 30p
  meas tran vpk find vdif at=$&tpk
  meas tran vav avg vdif from=$&tr3 to=$&tr4
  let vcmx = (v(sp)+v(sn))/2 - v(vcm)
  meas tran vcmav avg vcmx from=$&tr3 to=$&tr4
  let tk1 = tr3 - 20p
  let tk2 = tf3 + 20p
  let ikp = i(vmrp) - i(vmrp2)
  let ikn = i(vmrn) - i(vmrn2)
  meas tran qkp integ ikp from=$&tk1 to=$&tk2
  meas tran qkn integ ikn from=$&tk1 to=$&tk2
  if $pt = 30
    let t1 = tf3 + 1n
    let t2 = tf3 + 6n
    meas tran vt1 find vdif at=$&t1
    meas tran vt2 find vdif at=$&t2
    let tau = 5/ln(vt1/vt2)
    set vtau = "$&tau"
  end
  if $pt = 0
    let ww = (tf3 - tr3)*1e12
    set vww = "$&ww"
    meas tran tbf3 when v(smpb)=vh fall=3
    meas tran tbr3 when v(smpb)=vh rise=3
    let sk1 = abs(tbf3 - tr3)*1e12
    let sk2 = abs(tbr3 - tf3)*1e12
    let sk = sk1
    if sk2 > sk1
      let sk = sk2
    end
    set vsk = "$&sk"
    meas tran tstb when v(stb)=vh rise=3
    let stbw = (tstb - tf3)*1e9
    set vstb = "$&stbw"
    meas tran trf3 when v(ref)=vh rise=3
    meas tran tmid when v(mid)=vh rise=3
    meas tran tlate when v(late)=vh rise=3
    let midn = (tmid - trf3)*1e9
    let laten = (tlate - tmid)*1e9
    set vmid = "$&midn"
    set vlate = "$&laten"
    meas tran trin when v(refin)=0.6 rise=1 td=20n
    let rxd = (trf3 - trin)*1e12
    set vrxd = "$&rxd"
  end
  set s1 = "$&ph"
  set s2 = "$&vpk"
  set s3 = "$&vav"
  set s4 = "$&qkp"
  set s5 = "$&qkn"
  set s6 = "$&vcmav"
  set tp = $curplot
  setplot const
  let phs[k] = $s1
  let vpks[k] = $s2
  let vavs[k] = $s3
  let kps[k] = $s4
  let kns[k] = $s5
  let cms[k] = $s6
  let k = k + 1
  setplot $tp
end
setplot const
print phs vpks vavs kps kns cms
* ---- fits near lock: the three points within +/-10 degrees (indices 2..4)
let x = phs[2,4]*pi/180
let y = vpks[2,4]
let ya = vavs[2,4]
let xm = mean(x)
let kpd = mean((x-xm)*(y-mean(y)))/mean((x-xm)^2)
let kav = mean((x-xm)*(ya-mean(ya)))/mean((x-xm)^2)
let phoff = (xm - mean(y)/kpd)*180/pi
let xw = phs[1,5]*pi/180
let yw = vpks[1,5]
let xwm = mean(xw)
let kpd30 = mean((xw-xwm)*(yw-mean(yw)))/mean((xw-xwm)^2)
let sgn = 0
if vpks[5] > 0
  if vpks[1] < 0
    let sgn = 1
  end
end
let tau_ns = $vtau
let vmax_mv = 1000*vecmax(abs(vpks))
let kick_max = 1e15*vecmax(abs(kps))
let kickn_max = 1e15*vecmax(abs(kns))
let kick_diff = 1e15*vecmax(abs(kps - kns))
let kick_cm = 1e15*vecmax(abs(kps + kns)/2)
let cm_mv = 1000*vecmax(abs(cms))
let w4 = $vww
let skew = $vsk
let stb_ns = $vstb
let mid_ns = $vmid
let late_ns = $vlate
let refrx_ps = $vrxd
echo "kpd_v_per_rad = $&kpd"
echo "kpd_avg_v_per_rad = $&kav"
echo "kpd_pm30_v_per_rad = $&kpd30"
echo "phase_offset_deg = $&phoff"
echo "sign_late_sp_gt_sn = $&sgn"
echo "tau_ns = $&tau_ns"
echo "window_sel4_ps = $&w4"
echo "smp_skew_ps = $&skew"
echo "stb_after_window_ns = $&stb_ns"
echo "mid_ns = $&mid_ns"
echo "late_ns = $&late_ns"
echo "refrx_delay_ps = $&refrx_ps"
let kick_fc = kick_max
if kickn_max > kick_max
  let kick_fc = kickn_max
end
echo "kick_fc = $&kick_fc"
echo "kick_rp_fc = $&kick_max"
echo "kick_rn_fc = $&kickn_max"
echo "kick_diff_fc = $&kick_diff"
echo "kick_cm_fc = $&kick_cm"
echo "vspsn_max_mv = $&vmax_mv"
echo "cm_shift_max_mv = $&cm_mv"

* ---- PDEN low: the detector off, over the tap phase; +30 degrees last, for the node run below
alterparam pden = 0
reset
let offs = vector(5)
let k = 0
foreach pt -90 0 -30 90 30
  let psrc = 0 - ($pt - phcal)
  alter @vrp[sin] = [ 2.3 0.2 3.2e9 0 0 $&psrc ]
  let psrn = psrc + 180
  alter @vrn[sin] = [ 2.3 0.2 3.2e9 0 0 $&psrn ]
  tran $&tstep 20.5n 0 $&tstep
  let vh = v(vdd)[0]/2
  meas tran tf2 when v(smp)=vh fall=2
  let vdm = abs(v(sp) - v(sn))
  meas tran vdheld max vdm from=$&tf2 to=19.9n
  set s1 = "$&vdheld"
  set tp = $curplot
  setplot const
  let offs[k] = $s1
  let k = k + 1
  setplot $tp
end
let vcd = abs(v(sp) - v(vcm))
meas tran vdoff max vdm from=13n to=19.9n
meas tran vcoff max vcd from=13n to=19.9n
let pdoff_dv = vdoff*1000
let pdoff_cm = vcoff*1000
print const.offs
let pden_low_mv = 1000*vecmax(const.offs)
echo "pden_off_dv_mv = $&pdoff_dv"
echo "pden_off_sp_vcm_mv = $&pdoff_cm"
echo "pden_low_residual_mv = $&pden_low_mv"
* node capacitance: 4 fC of differential charge (2 fC each side) over the step, one ring period apart
* (the tap's feed-through cancels), corrected for the leak since the injection's centre
let vdif = v(sp) - v(sn)
meas tran vi0 find vdif at=19.6375n
meas tran vi1 find vdif at=19.95n
meas tran vi2 find vdif at=20.2625n
* less the step that the residual decay alone would have made over the same period
let dvi = (vi2 - vi1) - (vi1 - vi0)
let node_ff = 4e-15/(dvi*exp(-0.2075/tau_ns))*1e15
echo "node_ff = $&node_ff"
let rleak = 0.1/$vir
let node_ff_from_tau = tau_ns*1e-9/rleak*1e15
echo "node_ff_from_tau = $&node_ff_from_tau"
.endc
.end
