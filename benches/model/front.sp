* Tarcs detector front end: charge step against ring phase, leak, kick, window
* ------------------------------------------------------------------------------------------------
* front.sp: the detector's S-curve and the window at SEL 4
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails), front.par (tap swing, times, fixed step) and
* front.run (the source phases); benches/model.py writes all three. By hand: ngspice -b front.sp
* beside them.
*
* refrx, pulse and ccspd as in the loop, ccspd loaded by gmprop and cmp, from the bias block. The
* ring is replaced by a sine of the ring's measured swing and common mode behind its stage load
* (300 ohm rppd a side), so the tap's phase at the window can be set. Each run is one window, the
* first sampling edge after a clean start: REFIN sits at its mean, falls at 0.3 ns, rises at 1.5 ns;
* PDEN rises at 1 ns, so the sample nodes start at VCM. The tap's phase is set by the sine's delay,
* never by its phase: the sine must start at its mean, or the operating point leaves the
* detector's coupling capacitors charged to the start value, an offset at the gates that decays
* over 5 ns and shifted the S-curve by about 20 degrees. Source phases are given in 0 to 360
* degrees.
* Ring phase: RP - RN's rising zero crossing less the window centre (SMP at half VDD12, mean of its
* rise and fall), in degrees of the tap; positive means the ring is late.

.include "setup.sp"
.include "front.par"

* ---- rails, reference, static controls ----------------------------------------------------------
vdd12  vdd12 0 {vdd}
vdd25  vdd25 0 {vdd25}
ven    en    0 {vdd}
vrefin refs  0 pwl(0 {vdd/2} 0.3n {vdd/2} 0.55n 0 1.5n 0 1.75n {vdd} 6.5n {vdd} 6.75n 0)
rrefin refs  refin 50
vpden  pdens 0 pwl(0 0 1n 0 1.05n {vdd*pden})
rpden  pdens pden 1k
* SEL = 4 (N = 32) and TRIM = 7 from the logic's flops, 1 kohm drivers
rsel2  vdd12 sel2 1k
rsel1  sel1  0    1k
rsel0  sel0  0    1k
rtrim3 trim3 0    1k
rtrim2 vdd12 trim2 1k
rtrim1 vdd12 trim1 1k
rtrim0 vdd12 trim0 1k

* ---- ring tap stand-in: the ring's swing behind its own load resistance --------------------------
vrp  rps 0 sin({tapcm} {tapamp} {fring} 0 0 0)
vrn  rns 0 sin({tapcm} {tapamp} {fring} 0 0 180)
xrsp rps rpx 0 rppd w=4u l=4.35u
xrsn rns rnx 0 rppd w=4u l=4.35u
vmrp rpx rp 0
vmrn rnx rn 0

* ---- bias; the outputs that no block here takes, into their loads' levels -----------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vldac ibdac  0 0.6
vlrng ibring 0 1.5
vlbfd ibbufd 0 1.5
vlbfo ibbufo 0 1.5
vldv1 ibdv1  0 1.5
vldv2 ibdv2  0 1.5
vlc2c ibc2c  0 1.5
vldrv ibdrv  0 1.5

* ---- the blocks ---------------------------------------------------------------------------------
xrx   vdd12 0 refin ref refb refrx
xpu   vdd12 0 ref sel2 sel1 sel0 smp smpb stb mid late pulse
xpd   vdd12 0 rp rn smp smpb pden vcm sp sn ccspd
xgm   vdd12 vdd25 0 sp sn trim3 trim2 trim1 trim0 ibgm ctrl gmprop
xcmp  vdd12 0 ibcmp sp sn stb dec cmp
* gmprop's output into the ring's CTRL level
vctrl ctrl 0 {vctrl}

* ---- loads: the logic's inputs -------------------------------------------------------------------
cref  ref  0 20f
crefb refb 0 10f
cmid  mid  0 10f
clate late 0 10f
cdec  dec  0 10f

* ---- wire-load estimates, as in blocks/tarcs.sp ---------------------------------------------------
Cw_sp   sp   0 2f
Cw_sn   sn   0 2f
Cw_smp  smp  0 4f
Cw_smpb smpb 0 4f
Cw_stb  stb  0 6f
Cw_ref  ref  0 5f
Cw_rp   rp   0 3f
Cw_rn   rn   0 3f
Cw_vcm  vcm  0 20f

* ---- node capacitance: 2 fC into SP and out of SN at 5 ns (only the first run reaches it) ------------
iinjp 0  sp pulse(0 20u 5n 10p 10p 90p 1)
iinjn sn 0  pulse(0 20u 5n 10p 10p 90p 1)

.control
set num_threads=1
option klu
let tring = 1/fring
let vh = vdd/2
.include "front.run"
let k = 0
while k < count
 let tdel = tring*(1 - phases[k]/360)
 alter @vrp[sin] = [ $&tapcm $&tapamp $&fring $&tdel 0 0 ]
 alter @vrn[sin] = [ $&tapcm $&tapamp $&fring $&tdel 0 180 ]
 * the first run with PDEN high also gives the window, leak, node and receiver
 let first = 0
 if k = 0
  if pden > 0.5
   let first = 1
  end
 end
 let stop = tshort
 if first > 0.5
  let stop = tlong
 end
 tran $&tstep $&stop 0 $&tstep
 meas tran tr1 when v(smp)=vh rise=1 td=1.2n
 meas tran tf1 when v(smp)=vh fall=1 td=1.2n
 let tc = (tr1 + tf1)/2
 let tsrch = tc - tring/2
 let vtap = v(rp) - v(rn)
 let vdif = v(sp) - v(sn)
 meas tran tx when vtap=0 rise=1 td=$&tsrch
 let phase = 360*(tx - tc)/tring
 let tpk = tf1 + 50p
 meas tran dv find vdif at=$&tpk
 let tk1 = tr1 - 20p
 let tk2 = tf1 + 20p
 let tk3 = tk1 + 2*tring
 let tk4 = tk2 + 2*tring
 * the reference interval must end inside the run: integ past the end reads short, not void
 if tk4 > stop
  echo "error: run $&k: the kick's reference interval ends after the run"
 end
 meas tran qp1 integ i(vmrp) from=$&tk1 to=$&tk2
 meas tran qn1 integ i(vmrn) from=$&tk1 to=$&tk2
 meas tran qp2 integ i(vmrp) from=$&tk3 to=$&tk4
 meas tran qn2 integ i(vmrn) from=$&tk3 to=$&tk4
 let kickp = qp1 - qp2
 let kickn = qn1 - qn2
 let vdm = abs(vdif)
 meas tran held max vdm from=$&tpk to=$&stop
 echo "run $&k: phase = $&phase dv = $&dv kickp = $&kickp kickn = $&kickn held = $&held"
 if first > 0.5
  * window, strobe, MID and LATE at SEL 4, from REFIN's rising edge at half swing
  meas tran tin when v(refin)=vh rise=1 td=1.2n
  meas tran tstb when v(stb)=vh rise=1 td=1.2n
  meas tran tmid when v(mid)=vh rise=1 td=1.2n
  meas tran tlate when v(late)=vh rise=1 td=1.2n
 * the receiver's first stage at its threshold: 50 mV either side of half VDD12
 let vup = vh + 0.05
 let vdn = vh - 0.05
 meas tran tn1 when v(xrx.n1)=vup fall=1 td=1.2n
 meas tran tn2 when v(xrx.n1)=vdn fall=1 td=1.2n
 let slope = (vdn - vup)/(tn2 - tn1)
  let window = tf1 - tr1
  let dwin = tc - tin
  let dstb = tstb - tin
  let dmid = tmid - tin
  let dlate = tlate - tin
  * leak: the held difference 0.5 ns and 2.5 ns after the window
  let ta = tf1 + 0.5n
  let tb = tf1 + 2.5n
  * At ss_hot the window closes at 2.63 ns, so 2.5 ns later falls inside the 5 ns node step and
  * read the leak as 2.9 ns (or negative) in place of 7.3 ns: the interval ends before that step.
  if tb > 5n - tring/3
   let tb = 5n - tring/3
  end
  if tb < ta + 1n
   echo "error: the leak's interval is under 1 ns"
  end
  meas tran va find vdif at=$&ta
  meas tran vb find vdif at=$&tb
  let tau = (tb - ta)/ln(va/vb)
  * node: the 4 fC step one ring period across, less the leak's own decay over it
  let ti0 = 5n - tring/3
  let ti1 = 5n + tring*2/3
  meas tran vi0 find vdif at=$&ti0
  meas tran vi1 find vdif at=$&ti1
  let step = vi1 - vi0*exp(-(ti1 - ti0)/tau)
  let cnode = 4e-15/step
  echo "first: window = $&window centre = $&dwin strobe = $&dstb mid = $&dmid late = $&dlate tau = $&tau cnode = $&cnode slope = $&slope"
 end
 destroy all
 let k = k + 1
end
rusage time
.endc
.end
