* Tarcs proportional path: gmprop's gain, response, step and large signal into CTRL
*-------------------------------------------------------------------------------------------------
* gmprop.sp  gmprop at TRIM 0, 7 and 15 into the ring's CTRL network
*-------------------------------------------------------------------------------------------------
* Three copies of gmprop (TRIM 0, 7, 15) each sink into their own copy of the ring's CTRL input
* (its level-shift npn diode and Rc from VDD25, the DAC's mid-code sink as a fixed current). Each
* copy's SP and SN sit behind 1 kohm, the detector's switch and transconductor in the window, with
* the hold capacitor and the leak rppd on each node. In the small-signal runs (vsel = 0) a test
* source drives them about VCM; in the large-signal runs (vsel = 1) they follow the detector, which
* runs with refrx, pulse, its comparator and a fourth gmprop (TRIM 7) as its real load, with the ring
* tap at the S-curve's peak (+/-90 degrees) at N = 32 and N = 16. The copies' IB copies the bias
* block's IBGM current exactly.

*---- rails and bias ------------------------------------------------------------------------------
vdd12  vdd12 0 {vdd}
vdd25  vdd25 0 {vdd25}
ven    en    0 {vdd}
xbias  vdd12 vdd25 0 en vcm ibgmx ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vpib   ibgmx ibgm 0
vldac  ibdac  0 0.6
vlrng  ibring 0 1.5
vlbfd  ibbufd 0 1.5
vlbfo  ibbufo 0 1.5
vldv1  ibdv1  0 1.5
vldv2  ibdv2  0 1.5
vlc2c  ibc2c  0 1.5
vldrv  ibdrv  0 1.5
Cw_vcm vcm 0 20f

*---- reference and rate --------------------------------------------------------------------------
* REFIN rises at 1.5, 11.5 and 21.5 ns from 50 ohm; it starts at its mean so that refrx's AC
* coupling starts settled. vref holds it there in the small-signal runs (alter).
vrefin refs  0 pwl(0 0.6 0.3n 0.6 0.55n 0 1.5n 0 1.75n 1.2 6.5n 1.2 6.75n 0 11.5n 0 11.75n 1.2
+ 16.5n 1.2 16.75n 0 21.5n 0 21.75n 1.2 26.5n 1.2)
vrefq  refq  0 0.6
vrsel  rsel  0 0
brefin refb  0 v = v(rsel) * v(refs) + (1 - v(rsel)) * v(refq)
rrefin refb  refin 50
vsel2  sel2s 0 {vdd}
rsel2  sel2s sel2 1k
rsel1  sel1  0    1k
rsel0  sel0  0    1k
vpden  pdens 0 {vdd}
rpden  pdens pden 1k

*---- ring tap ------------------------------------------------------------------------------------
* behind the ring stage's own rppd load; the sine starts at its mean after its delay (set by alter)
vrp    rps 0 sin(2.3 0 3.2e9 0 0 0)
vrn    rns 0 sin(2.3 0 3.2e9 0 0 180)
xrsp   rps rp 0 rppd w=4u l=4.35u
xrsn   rns rn 0 rppd w=4u l=4.35u

*---- detector with its loads ---------------------------------------------------------------------
xrx    vdd12 0 refin ref refb2 refrx
xpu    vdd12 0 ref sel2 sel1 sel0 smp smpb stb mid late pulse
xpd    vdd12 0 rp rn smp smpb pden vcm spd snd ccspd
xcmp   vdd12 0 ibcmp spd snd stb dec cmp
xgd    vdd12 vdd25 0 spd snd td3 td2 td1 td0 ibgm ctrld gmprop
rtd3   td3 0 1k
rtd2   vdd12 td2 1k
rtd1   vdd12 td1 1k
rtd0   vdd12 td0 1k
cref   ref   0 20f
crefb  refb2 0 10f
cmid   mid   0 10f
clate  late  0 10f
cdec   dec   0 10f
xqcdd  vdd25 vdd25 ncdd 0 npn13G2 Nx=1 m=3 selft=0
xrcd   ncdd ctrld 0 rppd w=1u l=7.7u
idacd  ctrld 0 136u

*---- copies: inputs --------------------------------------------------------------------------------
* test source about VCM, or the detector's nodes (vsel = 1)
vdn    vdn 0 pwl(0 0 1 0) ac 1
vsel   selv 0 0
bsp    spt 0 v = v(selv) * v(spd) + (1 - v(selv)) * (v(vcm) + v(vdn) / 2)
bsn    snt 0 v = v(selv) * v(snd) + (1 - v(selv)) * (v(vcm) - v(vdn) / 2)
.subckt gmcopy vdd12 vdd25 spt snt vcm ib ctrl t3 t2 t1 t0
rsp    spt sp 1k
rsn    snt sn 1k
xcsp   sp 0 cap_cmim w=3.9u l=3.9u
xcsn   sn 0 cap_cmim w=3.9u l=3.9u
xrlp   sp vcm 0 rppd w=0.5u l=103u
xrln   sn vcm 0 rppd w=0.5u l=103u
rt3    t3 tr3 1k
rt2    t2 tr2 1k
rt1    t1 tr1 1k
rt0    t0 tr0 1k
xgm    vdd12 vdd25 0 sp sn tr3 tr2 tr1 tr0 ib cgm gmprop
vpgm   ctrl cgm 0
xqcd   vdd25 vdd25 ncd 0 npn13G2 Nx=1 m=3 selft=0
xrc    ncd ctrl 0 rppd w=1u l=7.7u
idac   ctrl 0 136u
Cw_ctrl ctrl 0 25f
.ends gmcopy

*---- copies at TRIM 0, 7, 15 -------------------------------------------------------------------------
fib0   vdd12 ib0  vpib 1
fib7   vdd12 ib7  vpib 1
fib15  vdd12 ib15 vpib 1
x0     vdd12 vdd25 spt snt vcm ib0  ctrl0  0     0     0     0     gmcopy
x7     vdd12 vdd25 spt snt vcm ib7  ctrl7  0     vdd12 vdd12 vdd12 gmcopy
x15    vdd12 vdd25 spt snt vcm ib15 ctrl15 vdd12 vdd12 vdd12 vdd12 gmcopy

.csparam vddc = {vdd}

.control
set num_threads=1
set wr_singlescale
option klu
let vh = vddc / 2

*---- Gm and offset -------------------------------------------------------------------------------
* a sweep of SP - SN to +/-1.2 V keeps SP and SN inside 0 to VDD12
dc vdn -1.2 1.2 0.005
let i0 = i(v.x0.vpgm)
let i7 = i(v.x7.vpgm)
let i15 = i(v.x15.vpgm)
let vd7 = v(x7.sp) - v(x7.sn)
* index 240 is zero, 238 and 242 are -/+10 mV
let gm0 = (i0[242] - i0[238]) / (vd7[242] - vd7[238])
let gm7 = (i7[242] - i7[238]) / (vd7[242] - vd7[238])
let gm15 = (i15[242] - i15[238]) / (vd7[242] - vd7[238])
let iq0 = i0[240]
let iq7 = i7[240]
let iq15 = i15[240]
let gm7u = gm7 * 1e6
let gm0r = gm0 / gm7
let gm15r = gm15 / gm7
let iq7u = iq7 * 1e6
echo "gm_ua_per_v_trim7 = $&gm7u"
echo "gm_ratio_trim0 = $&gm0r"
echo "gm_ratio_trim15 = $&gm15r"
echo "gm_iq_ua = $&iq7u"
* offset: where the TRIM 0 and TRIM 15 curves cross (rest current and mirrors drop out)
let dif = i15 - i0
meas dc vos when dif=0 cross=1
let vosmv = vos * 1e3
echo "gm_offset_mv = $&vosmv"
* worst static error at +/-1 V of the large-signal curve against Gm times the input
let k = 0
let lerr = 0
while k < 3
  if k = 0
    let ik = i0
    let gk = gm0
  end
  if k = 1
    let ik = i7
    let gk = gm7
  end
  if k = 2
    let ik = i15
    let gk = gm15
  end
  let up = abs((ik[440] - ik[240]) / (gk * vd7[440]) - 1) * 100
  let dn = abs((ik[40] - ik[240]) / (gk * vd7[40]) - 1) * 100
  if up > lerr
    let lerr = up
  end
  if dn > lerr
    let lerr = dn
  end
  let k = k + 1
end
echo "gm_static_err_1v_pct = $&lerr"
setplot const
let gmv = vector(3)
let gmv[0] = dc1.gm0
let gmv[1] = dc1.gm7
let gmv[2] = dc1.gm15
let iqv = vector(3)
let iqv[0] = dc1.iq0
let iqv[1] = dc1.iq7
let iqv[2] = dc1.iq15

*---- small-signal response up to 100 MHz -------------------------------------------------------
ac dec 20 1meg 100meg
let peak = 0
let floor = 10
let k = 0
while k < 3
  if k = 0
    let g = i(v.x0.vpgm) / (v(x0.sp) - v(x0.sn))
  end
  if k = 1
    let g = i(v.x7.vpgm) / (v(x7.sp) - v(x7.sn))
  end
  if k = 2
    let g = i(v.x15.vpgm) / (v(x15.sp) - v(x15.sn))
  end
  let r = mag(g) / mag(g[0])
  if vecmax(r) > peak
    let peak = vecmax(r)
  end
  if vecmin(r) < floor
    let floor = vecmin(r)
  end
  let k = k + 1
end
echo "gm_peak = $&peak"
echo "gm_floor = $&floor"

*---- 20 mV step ----------------------------------------------------------------------------------
* -10 to +10 mV in 20 ps at 1 ns; the settled value is the mean over 8 to 10 ns
alter @vdn[pwl] = [ 0 -0.01 1n -0.01 1.02n 0.01 ]
tran 5p 10n 0 5p
let tgo = 1.02n
let settle = 0
let over = 0
let k = 0
while k < 3
  if k = 0
    let ik = i(v.x0.vpgm)
  end
  if k = 1
    let ik = i(v.x7.vpgm)
  end
  if k = 2
    let ik = i(v.x15.vpgm)
  end
  meas tran ibefore avg ik from=0.5n to=0.99n
  meas tran iafter avg ik from=8n to=10n
  let rel = (ik - ibefore) / (iafter - ibefore)
  let after = time gt tgo
  let bad = abs(rel - 1) gt 0.05
  let tlast = vecmax(bad * after * time) - tgo
  if tlast > settle
    let settle = tlast
  end
  let os = vecmax(after * rel) - 1
  if os > over
    let over = os
  end
  let k = k + 1
end
let settlens = settle * 1e9
let overpct = over * 100
echo "gm_settle_ns = $&settlens"
echo "gm_overshoot_pct = $&overpct"

*---- large signal at the detector's peak ---------------------------------------------------------
* per rate: one window locates the window centre against the tap, then a run at each sign of
* the S-curve's peak; over the cycle from the second window to the third, each copy's mean output
* change against its Gm times its mean input. Loop values are kept as variables, since every tran
* makes a new current plot.
alter vsel dc = 1
alter vrsel dc = 1
alter @vdn[pwl] = [ 0 0 1 0 ]
set lgerr = 0
foreach nrate 32 16
  if $nrate = 32
    set fring = 3.2e9
    set tring = 312.5p
    set tstep = 5p
    set tcal = 4n
    alter vsel2 dc = $&vddc
  else
    set fring = 1.6e9
    set tring = 625p
    set tstep = 10p
    set tcal = 4n
    alter vsel2 dc = 0
  end
  alter @vrp[sin] = [ 2.3 0.2 $fring 0 0 0 ]
  alter @vrn[sin] = [ 2.3 0.2 $fring 0 0 180 ]
  tran $tstep $tcal 0 $tstep
  let vh = $&const.vh
  meas tran tr1 when v(smp)=vh rise=1 td=1.2n
  meas tran tf1 when v(smp)=vh fall=1 td=1.2n
  let tc = (tr1 + tf1) / 2
  let vtap = v(rp) - v(rn)
  let tsrch = tc - $tring / 2
  meas tran tx when vtap=0 rise=1 td=$&tsrch
  let phase0 = 360 * (tx - tc) / $tring
  set phase0 = "$&phase0"
  foreach sgn 1 -1
    * a later tap crossing is a larger phase; the delay is kept within one period
    let tdel = (90 * $sgn - $phase0) / 360 * $tring
    let tdel = tdel - $tring * floor(tdel / $tring)
    alter @vrp[sin] = [ 2.3 0.2 $fring $&tdel 0 0 ]
    alter @vrn[sin] = [ 2.3 0.2 $fring $&tdel 0 180 ]
    tran $tstep 23n 0 $tstep
    let vh = $&const.vh
    meas tran ta when v(smp)=vh rise=2 td=1.2n
    meas tran tb when v(smp)=vh rise=3 td=1.2n
    meas tran tf2 when v(smp)=vh fall=2 td=1.2n
    let vdet = v(spd) - v(snd)
    let tpk = tf2 + 50p
    meas tran vpk find vdet at=$&tpk
    if $sgn > 0
      echo "det_peak_n{$nrate}_pos_v = $&vpk"
    else
      echo "det_peak_n{$nrate}_neg_v = $&vpk"
    end
    let k = 0
    while k < 3
      if k = 0
        let ik = i(v.x0.vpgm)
        let vk = v(x0.sp) - v(x0.sn)
      end
      if k = 1
        let ik = i(v.x7.vpgm)
        let vk = v(x7.sp) - v(x7.sn)
      end
      if k = 2
        let ik = i(v.x15.vpgm)
        let vk = v(x15.sp) - v(x15.sn)
      end
      meas tran iavg avg ik from=$&ta to=$&tb
      meas tran vavg avg vk from=$&ta to=$&tb
      let ratio = (iavg - const.iqv[k]) / (const.gmv[k] * vavg)
      let err = abs(ratio - 1) * 100
      echo "large signal: N $nrate, sign $sgn, copy $&k (TRIM 0, 7, 15), mean input $&vavg V, ratio $&ratio"
      if err > $lgerr
        set lgerr = "$&err"
      end
      let k = k + 1
    end
  end
end
echo "gm_large_err_pct = $lgerr"

* CPU time of this ngspice process
shell python3 -c "import os; p=[os.getppid()]; [p.append(int(open('/proc/%d/stat'%p[-1]).read().split()[3])) for k in range(3)]; n=[q for q in p if open('/proc/%d/comm'%q).read().strip()=='ngspice'][0]; f=open('/proc/%d/stat'%n).read().split(); print(); print('cpu_min','=','%.2f'%((int(f[13])+int(f[14]))/os.sysconf('SC_CLK_TCK')/60))"
.endc
.end
