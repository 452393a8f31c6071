cmp design bench: decision delay, kickback, input capacitance, resolution, supply current

* Supplies: the cell's rail, and a separate rail for the bench's STB driver so that idd is the cell's.
Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}

* IB: 20 uA sourced into the pin, as bias does (a high-impedance source, from the bench's rail so
* that idd is the cell's own current).
Iib   vdrv ib 20u

* STB: an ideal pulse with 50 ps edges into a small kit inverter (the pulse shaper's output driver),
* rising at about 7.5 ns in every 10 ns cycle, 0.3 ns after the sampling window ends; high for 1 ns.
Vstbb stbb 0 PULSE({vdd} 0 7.45n 50p 50p 1n 10n)
xdp   stb stbb vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn   stb stbb 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SP/SN: 50 fF sample nodes with the detector's leak, 80 kohm to VCM (tau 4 ns, the middle of
* ccspd's 3 to 5 ns): the large resistor behind which the kickback stays visible. Each cycle a
* source steps to VCM +/- dv/2 at 2 ns and a window switch (200 ps, 7.0 to 7.2 ns, Ron 500 ohm)
* charges the node to it, as the detector's window does; STB follows 0.3 ns later, when the held
* dv has leaked to 0.93 of itself, and the last cycle's sample to 8% before the window.
* dv by cycle (mV, at the window's end): -5 (sets DEC low), +5, -5, +1, -1, +0.5, -0.5, +0.2, -0.2,
* +0.1, -0.1, +0.05, -0.05, +0.02, -0.02: alternating, so DEC toggles every cycle.
* (An off-resistance of 1 Gohm or more across the switch made trap stall at a source step: see
* doc/notes/cmp-trap-stall.md.)
Vcm   cm   0 {vdd/2}
Vdvp  spsrc cm PWL(0n -2.5m 12n -2.5m 12.05n 2.5m 22n 2.5m 22.05n -2.5m 32n -2.5m
+ 32.05n 0.5m 42n 0.5m 42.05n -0.5m 52n -0.5m 52.05n 0.25m 62n 0.25m
+ 62.05n -0.25m 72n -0.25m 72.05n 0.1m 82n 0.1m 82.05n -0.1m 92n -0.1m
+ 92.05n 0.05m 102n 0.05m 102.05n -0.05m 112n -0.05m 112.05n 0.025m 122n 0.025m
+ 122.05n -0.025m 132n -0.025m 132.05n 0.01m 142n 0.01m 142.05n -0.01m)
Vdvn  snsrc cm PWL(0n 2.5m 12n 2.5m 12.05n -2.5m 22n -2.5m 22.05n 2.5m 32n 2.5m
+ 32.05n -0.5m 42n -0.5m 42.05n 0.5m 52n 0.5m 52.05n -0.25m 62n -0.25m
+ 62.05n 0.25m 72n 0.25m 72.05n -0.1m 82n -0.1m 82.05n 0.1m 92n 0.1m
+ 92.05n -0.05m 102n -0.05m 102.05n 0.05m 112n 0.05m 112.05n -0.025m 122n -0.025m
+ 122.05n 0.025m 132n 0.025m 132.05n -0.01m 142n -0.01m 142.05n 0.01m)
* window control: 1 during the first 1 ns (operating point and input admittance with the nodes
* driven), then a 200 ps window every cycle; the switch is a smooth conductance (2 mS x win).
Vwin0 win  win1 PULSE(1 0 1n 20p 20p 1 1)
Vwin1 win1 0    PULSE(0 1 7.0n 20p 20p 180p 10n)
Bswp  spsrc spn I = 2m*v(win)*(v(spsrc)-v(spn))
Bswn  snsrc snn I = 2m*v(win)*(v(snsrc)-v(snn))
Csp   spn 0 50f
Csn   snn 0 50f
Rlkp  spn cm 80k
Rlkn  snn cm 80k
* Ammeters at the pins (ac 1 on SP for the input admittance; dc 0 in the transient).
Vamp  spn sp DC 0 AC 1
Vamn  snn sn DC 0

xdut  vdd 0 ib sp sn stb dec cmp
* DEC drives the logic: 10 fF.
Cdec  dec 0 10f

.control
set num_threads=1
* input admittance at the transient's start (STB low, latch in reset, preamp biased)
op
* preamp gain at the operating point (dv = -5 mV there)
let pre_gain = (v(xdut.opp)-v(xdut.opn))/(v(sp)-v(sn))
print pre_gain
ac lin 1 100meg 100meg
let yin = i(vamp)/v(sp)
let cin = imag(yin)/(2*pi*frequency)
let input_ff = real(cin)*1e15
print input_ff
tran 2p 150n 0 4p
let vdiff = v(sp)-v(sn)
let vcmk = (v(sp)+v(sn))/2-v(cm)
let vh = v(vdd)[0]/2
let ncyc = 15
let dvs = vector(15)
let dvs[0] = -5
let dvs[1] = 5
let dvs[2] = -5
let dvs[3] = 1
let dvs[4] = -1
let dvs[5] = 0.5
let dvs[6] = -0.5
let dvs[7] = 0.2
let dvs[8] = -0.2
let dvs[9] = 0.1
let dvs[10] = -0.1
let dvs[11] = 0.05
let dvs[12] = -0.05
let dvs[13] = 0.02
let dvs[14] = -0.02
let nerr = 0
let kick_se = 0
let kick_df = 0
let kick_cm = 0
let dly1 = 0
let dly5 = 0
let ndly = 0
let dvmin = 1e3
let bad_abs = 0
let k = 1
while k < ncyc
  let t0 = k*10n
  let ta = t0 + 6.9n
  let tb = t0 + 9.9n
  let tk1 = t0 + 7.4n
  let tk2 = t0 + 9.0n
  let tstb = -1
  meas tran tstb when v(stb)=vh rise=1 from=$&ta to=$&tb
  let tdec = -1
  meas tran tdec when v(dec)=vh cross=1 from=$&tstb to=$&tb
  let vdec = -1
  meas tran vdec find v(dec) at=$&tb
  let dvk = dvs[k]
  let want = 0
  if dvk > 0
    let want = 1
  end
  let got = 0
  if vdec > vh
    let got = 1
  end
  let ok = 1
  if got <> want
    let ok = 0
  end
  if tdec < 0
    let ok = 0
  end
  if tstb < 0
    let ok = 0
  end
  let dly = (tdec - tstb)*1e12
  if ok = 0
    let nerr = nerr + 1
    if abs(dvk) > bad_abs
      let bad_abs = abs(dvk)
    end
  end
* kickback: excursion of each node from its held value over the decision and the reset
* (7.4 to 9.0 ns; STB rises at 7.5 and falls at 8.5). Single-ended and differential figures come
* from the cycles with |dv| <= 0.2 mV, whose own leak decay over that 1.6 ns is under 0.04 mV;
* the common-mode figure, which the differential sample does not touch, from every cycle.
  let v0p = 0
  let v0n = 0
  meas tran v0p find v(sp) at=$&tk1
  meas tran v0n find v(sn) at=$&tk1
  let pmax = 0
  let pmin = 0
  let nmax = 0
  let nmin = 0
  let dmax = 0
  let dmin = 0
  meas tran pmax max v(sp) from=$&tk1 to=$&tk2
  meas tran pmin min v(sp) from=$&tk1 to=$&tk2
  meas tran nmax max v(sn) from=$&tk1 to=$&tk2
  meas tran nmin min v(sn) from=$&tk1 to=$&tk2
  meas tran dmax max vdiff from=$&tk1 to=$&tk2
  meas tran dmin min vdiff from=$&tk1 to=$&tk2
  let cmax = 0
  let cmin = 0
  meas tran cmax max vcmk from=$&tk1 to=$&tk2
  meas tran cmin min vcmk from=$&tk1 to=$&tk2
  if cmax > kick_cm
    let kick_cm = cmax
  end
  if -cmin > kick_cm
    let kick_cm = -cmin
  end
  let kse = pmax - v0p
  if v0p - pmin > kse
    let kse = v0p - pmin
  end
  if nmax - v0n > kse
    let kse = nmax - v0n
  end
  if v0n - nmin > kse
    let kse = v0n - nmin
  end
  let kdf = dmax - (v0p - v0n)
  if (v0p - v0n) - dmin > kdf
    let kdf = (v0p - v0n) - dmin
  end
  if abs(dvk) <= 0.2
    if kse > kick_se
      let kick_se = kse
    end
    if kdf > kick_df
      let kick_df = kdf
    end
  end
  if ok = 1
    if abs(dvk) = 1
      if dly > dly1
        let dly1 = dly
      end
    end
    if abs(dvk) = 5
      if dly > dly5
        let dly5 = dly
      end
    end
  end
  let kse_mv = kse*1e3
  let kdf_mv = kdf*1e3
  echo cycle $&k dv_mv $&dvk dec $&got ok $&ok delay_ps $&dly kick_se_mv $&kse_mv kick_diff_mv $&kdf_mv
  let k = k + 1
end
* smallest dv decided right, with every larger one right too
let k = 1
while k < ncyc
  let a = abs(dvs[k])
  if a > bad_abs
    if a < dvmin
      let dvmin = a
    end
  end
  let k = k + 1
end
* supply current of the cell (IB's 20 uA comes from bias, on the bench's rail): the average over
* cycles 1 to 14, and the static part, between 4 and 6.9 ns of the last cycle
let iavg = 1
let istat = 1
meas tran iavg avg i(vdd) from=10n to=150n
meas tran istat avg i(vdd) from=144n to=146.9n
let idd_ua = -iavg*1e6
let idd_static_ua = -istat*1e6
let delay_ps = dly1
let delay_5mv_ps = dly5
let kickback_mv = kick_se*1e3
let kick_diff_mv = kick_df*1e3
let kick_cm_mv = kick_cm*1e3
let min_dv_mv = dvmin
let errors = nerr
print delay_ps delay_5mv_ps kickback_mv kick_diff_mv kick_cm_mv min_dv_mv errors idd_ua idd_static_ua
.endc

.end
