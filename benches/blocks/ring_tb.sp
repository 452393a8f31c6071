* ring_tb: dev bench of ring + 3 bandcap + lshv, tuning curves of all 32 bands
*
* Ring from {vdd25} through a 0 V ammeter (its supply current, IB's 50 uA included); lshv from {vdd}
* and {vdd25}; band bits from 1.2 V sources through 1 kohm. CTRL sink: a dev-bench current source
* (the real idac and gmprop come later). IB: 50 uA sunk as by the bias block.
* Loads (stated estimates until the real cells are in): stage 1 drives the detector tap (cap_cmim
* 100 fF into 5 fF and 20 kohm to VSS, as the ring's own dummy taps); stages 2 and 3 each drive a
* cmlbuf input (npn13G2 Nx=1 pair, 1 mA tail, 300 ohm rppd loads, own supply).
* Runs: 64 transients (32 bands at 16 and 268 uA), then 3 more sinks at the band nearest 3.2 GHz.
* Each transient 6 ns, step at most 5 ps (50 a period at 4 GHz), KLU. The band bits are static in
* each run (DC sources: the transient starts from the settled bank).
* Frequency: rising zero crossings of P1-N1 after a 1.5 ns start-up from a 24 fC current kick: from the
* first to the last crossing, the count of periods from the first period.
* Run time on this machine, one thread: tt 8.1 min, ss_hot 8.5 min, ff_cold 11.3 min (67 transients).

vdd25 vdd25 0 {vdd25}
vdd12 vdd12 0 {vdd}
vam vdd25 vring 0
xring vring 0 ctrl ib p1 n1 p2 n2 p3 n3 ring
isink ctrl 0 dc 16u
iib ib 0 dc 50u
xbc1 vdd25 0 p1 n1 bh4 bh3 bh2 bh1 bh0 bandcap
xbc2 vdd25 0 p2 n2 bh4 bh3 bh2 bh1 bh0 bandcap
xbc3 vdd25 0 p3 n3 bh4 bh3 bh2 bh1 bh0 bandcap
xls vdd12 vdd25 0 b4 b3 b2 b1 b0 bh4 bh3 bh2 bh1 bh0 lshv
* band bits: 1.2 V logic through 1 kohm
vb4 sb4 0 dc 0
vb3 sb3 0 dc 0
vb2 sb2 0 dc 0
vb1 sb1 0 dc 0
vb0 sb0 0 dc 0
rb4 sb4 b4 1k
rb3 sb3 b3 1k
rb2 sb2 b2 1k
rb1 sb1 b1 1k
rb0 sb0 b0 1k
* stage 1 load: detector tap estimate
xcd1p p1 d1p cap_cmim w=8.1u l=8.1u
xcg1p d1p 0 cap_cmim w=1.8u l=1.8u
xrd1p d1p 0 0 rppd w=0.5u l=38u
xcd1n n1 d1n cap_cmim w=8.1u l=8.1u
xcg1n d1n 0 cap_cmim w=1.8u l=1.8u
xrd1n d1n 0 0 rppd w=0.5u l=38u
* stages 2 and 3 loads: cmlbuf input estimates (own supply, not counted in the ring's current)
vbuf vbuf 0 {vdd25}
xqb2p ob2n p2 eb2 0 npn13G2 Nx=1
xqb2n ob2p n2 eb2 0 npn13G2 Nx=1
ib2 eb2 0 1m
xrb2p vbuf ob2p 0 rppd w=4u l=4.35u
xrb2n vbuf ob2n 0 rppd w=4u l=4.35u
xqb3p ob3n p3 eb3 0 npn13G2 Nx=1
xqb3n ob3p n3 eb3 0 npn13G2 Nx=1
ib3 eb3 0 1m
xrb3p vbuf ob3p 0 rppd w=4u l=4.35u
xrb3n vbuf ob3n 0 rppd w=4u l=4.35u

* start-up kick: 200 uA from N1 into P1 for 120 ps (24 fC). An .ic kick stopped the operating point
* at ss_hot (timestep too small in the bias diode), with KLU and without.
ikick n1 p1 dc 0 pulse(0 200u 10p 20p 20p 100p 1)

.control
set num_threads=1
option klu
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
save p1 n1 i(vam)
setplot const
let fl = vector(32)*0
let fh = vector(32)*0
let ks = vector(5)
let ks[0] = 16e-6
let ks[1] = 79e-6
let ks[2] = 142e-6
let ks[3] = 205e-6
let ks[4] = 268e-6
let kf = vector(5)*0
let swing_fast = 0
let swing_slow = 0
let idd = 0
let nbad = 0

* ---- 32 bands at the two ends of the CTRL range ----
foreach c $bands
 let bb = $c
 let bt = floor(bb/16)
 alter @vb4[dc] = $&bt * 1.2
 let bb = bb - 16*bt
 let bt = floor(bb/8)
 alter @vb3[dc] = $&bt * 1.2
 let bb = bb - 8*bt
 let bt = floor(bb/4)
 alter @vb2[dc] = $&bt * 1.2
 let bb = bb - 4*bt
 let bt = floor(bb/2)
 alter @vb1[dc] = $&bt * 1.2
 let bb = bb - 2*bt
 alter @vb0[dc] = $&bb * 1.2
 foreach is 16u 268u
  alter isink dc = $is
  tran 5p 6n 0 5p
  let fm = 0
  let vd = v(p1) - v(n1)
  meas tran xa when vd=0 rise=1 td=1.5n
  meas tran xb when vd=0 rise=2 td=1.5n
  meas tran xz when vd=0 rise=last
  meas tran xp max v(p1) from=3n to=6n
  meas tran xm min v(p1) from=3n to=6n
  meas tran xi avg i(vam) from=3n to=6n
  let fm = floor((xz - xa)/(xb - xa) + 0.5)/(xz - xa)
  let sw = xp - xm
  if sw < 0.2
   let fm = 0
  end
  set fmv = "$&fm"
  set swv = "$&sw"
  set iv = "$&xi"
  destroy $curplot
  setplot const
  if $fmv = 0
   let nbad = nbad + 1
  end
  if $is = 16u
   let fl[$c] = $fmv
   if $c = 31
    let swing_slow = $swv
   end
  else
   let fh[$c] = $fmv
   if $c = 0
    let swing_fast = $swv
    let idd = $iv
   end
  end
  echo "band $c sink $is f_hz $fmv swing $swv"
 end
end

* ---- figures over the bands ----
let f_low_ghz = vecmin(fl)/1e9
let f_high_ghz = vecmax(fh)/1e9
let ovmin = 1e3
let nonmono = 0
let tmin = 1e3
let tmax = 0
let k = 0
while k < 31
 let sa = fh[k] - fl[k]
 let sb = fh[k+1] - fl[k+1]
 let sn = sa
 if sb < sa
  let sn = sb
 end
 let ov = (fh[k+1] - fl[k])/sn*100
 if ov < ovmin
  let ovmin = ov
 end
 if fl[k+1] >= fl[k]
  let nonmono = nonmono + 1
 end
 let k = k + 1
end
let k = 0
while k < 32
 let tp = (fh[k]/fl[k] - 1)*100
 if tp < tmin
  let tmin = tp
 end
 if tp > tmax
  let tmax = tp
 end
 let k = k + 1
end
let overlap_pct = ovmin
let step_fast_pct = (fh[0]/fh[1] - 1)*100
let overlap_fast_pct = (fh[1] - fl[0])/(fh[1] - fl[1])*100
let tune_fast_pct = (fh[0]/fl[0] - 1)*100
let tune_slow_pct = (fh[31]/fl[31] - 1)*100

* ---- band nearest 3.2 GHz (centre of its range), 5 sinks ----
let bk = 0
let dbest = 1e12
let k = 0
while k < 32
 let dd = abs((fh[k] + fl[k])/2 - 3.2e9)
 if dd < dbest
  let dbest = dd
  let bk = k
 end
 let k = k + 1
end
set bkv = "$&bk"
echo "band nearest 3.2 GHz: $bkv"
let bb = bk
let bt = floor(bb/16)
alter @vb4[dc] = $&bt * 1.2
let bb = bb - 16*bt
let bt = floor(bb/8)
alter @vb3[dc] = $&bt * 1.2
let bb = bb - 8*bt
let bt = floor(bb/4)
alter @vb2[dc] = $&bt * 1.2
let bb = bb - 4*bt
let bt = floor(bb/2)
alter @vb1[dc] = $&bt * 1.2
let bb = bb - 2*bt
alter @vb0[dc] = $&bb * 1.2
let kf[0] = fl[bk]
let kf[4] = fh[bk]
foreach j 1 2 3
 let kt = ks[$j]
 set isv = "$&kt"
 alter isink dc = $isv
 tran 5p 6n 0 5p
 let fm = 0
 let vd = v(p1) - v(n1)
 meas tran xa when vd=0 rise=1 td=1.5n
 meas tran xb when vd=0 rise=2 td=1.5n
 meas tran xz when vd=0 rise=last
 let fm = floor((xz - xa)/(xb - xa) + 0.5)/(xz - xa)
 set fmv = "$&fm"
 destroy $curplot
 setplot const
 let kf[$j] = $fmv
 echo "band $bkv sink $isv f_hz $fmv"
end
let kring_hz_per_a = (kf[4] - kf[0])/(ks[4] - ks[0])
let kmin = 1e20
let kmax = 0
let k = 0
while k < 4
 let kl = (kf[k+1] - kf[k])/(ks[k+1] - ks[k])
 if kl < kmin
  let kmin = kl
 end
 if kl > kmax
  let kmax = kl
 end
 let k = k + 1
end
let kring_min_hz_per_a = kmin
let kring_max_hz_per_a = kmax
* sink for 3.2 GHz in that band, piecewise linear (-1 if 3.2 GHz lies outside the band)
let sink_3g2_ua = -1
let k = 0
while k < 4
 if kf[k] <= 3.2e9
  if kf[k+1] >= 3.2e9
   let sink_3g2_ua = (ks[k] + (3.2e9 - kf[k])/(kf[k+1] - kf[k])*(ks[k+1] - ks[k]))*1e6
  end
 end
 let k = k + 1
end
let band_3g2 = bk
let idd_ma = idd*1e3
let swing_p1_v = swing_fast
if swing_slow < swing_fast
 let swing_p1_v = swing_slow
end
let runs_failed = nbad
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "overlap_fast_pct = $&overlap_fast_pct"
echo "step_fast_pct = $&step_fast_pct"
echo "tune_fast_pct = $&tune_fast_pct"
echo "tune_slow_pct = $&tune_slow_pct"
echo "tune_min_pct = $&tmin"
echo "tune_max_pct = $&tmax"
echo "nonmonotonic_bands = $&nonmono"
echo "kring_hz_per_a = $&kring_hz_per_a"
echo "kring_min_hz_per_a = $&kring_min_hz_per_a"
echo "kring_max_hz_per_a = $&kring_max_hz_per_a"
echo "band_3g2 = $&band_3g2"
echo "sink_3g2_ua = $&sink_3g2_ua"
echo "idd_ring_ma = $&idd_ma"
echo "swing_p1_v = $&swing_p1_v"
echo "swing_p1_fast_v = $&swing_fast"
echo "swing_p1_slow_v = $&swing_slow"
echo "runs_failed = $&runs_failed"
print fl fh
rusage time
.endc
.end
