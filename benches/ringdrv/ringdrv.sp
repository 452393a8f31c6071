ringdrv: Tarcs ring, output buffer and pad driver, duty at 3.2 and 1.6 GHz
* ------------------------------------------------------------------------------------------------
* ringdrv.sp  ring to pads at both ends of the range
* ------------------------------------------------------------------------------------------------
* signoff supplies the corner's models, the blocks and the parameters vdd and vdd25; by hand,
* include them ahead of this deck. Each rate runs 10 ns from its own operating point, at a band
* chosen for the corner and code 32, and writes ringdrv_3g2.txt and ringdrv_1g6.txt (time,
* PADP - PADN, BOP - BON, P3 - N3), which benches/ringdrv/duty.py reduces to duty, frequency and
* swing. A stopped transient fails the bench; no run is repeated.
*
* Maximum step of each transient, fixed in advance (doc/notes/ringdrv-fixed-step.md):
*
*   corner    3.2 GHz   1.6 GHz   smallest step at which a ringdrv or ring deck stopped there
*   tt        5 ps      10 ps     6.25 ps at 3.2 GHz, 12.5 ps at 1.6 GHz (this deck)
*   ss_hot    5 ps      6 ps      6.25 ps at 3.2 GHz (this deck), 8 ps (the ring with its loads)
*   ff_cold   5 ps      8 ps      none seen at 6.25 and 10 ps; the tt and ss_hot steps' middle
*
* The corner is told by the 2.5 V rail (below 2.45 V: ss_hot's steps, above 2.55 V: ff_cold's).

* ---- rails and static controls ------------------------------------------------------------------
vdd12  vdd12  0 {vdd}
vdd25  vdd25  0 {vdd25}
ven    en     0 {vdd}
vpden  pden   0 0
vsmp   smp    0 0
vsmpb  smpb   0 {vdd}

* ---- band: lshv stands in as its output inverters (about 1 kohm) to VDD25 or VSS ----------------
vband  bandv  0 11
bb5    b5d    0 v = {vdd25} * (floor(v(bandv) / 32 + 0.01) - 2 * floor(v(bandv) / 64 + 0.01))
bb4    b4d    0 v = {vdd25} * (floor(v(bandv) / 16 + 0.01) - 2 * floor(v(bandv) / 32 + 0.01))
bb3    b3d    0 v = {vdd25} * (floor(v(bandv) / 8 + 0.01) - 2 * floor(v(bandv) / 16 + 0.01))
bb2    b2d    0 v = {vdd25} * (floor(v(bandv) / 4 + 0.01) - 2 * floor(v(bandv) / 8 + 0.01))
bb1    b1d    0 v = {vdd25} * (floor(v(bandv) / 2 + 0.01) - 2 * floor(v(bandv) / 4 + 0.01))
bb0    b0d    0 v = {vdd25} * (floor(v(bandv) + 0.01) - 2 * floor(v(bandv) / 2 + 0.01))
rb5    b5d    bh5   1k
rb4    b4d    bh4   1k
rb3    b3d    bh3   1k
rb2    b2d    bh2   1k
rb1    b1d    bh1   1k
rb0    b0d    bh0   1k
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um (BH to the three bandcap instances), as in lshv
Cw_bh5 bh5   0     20f
Cw_bh4 bh4   0     20f
Cw_bh3 bh3   0     20f
Cw_bh2 bh2   0     20f
Cw_bh1 bh1   0     20f
Cw_bh0 bh0   0     20f

* ---- bias; pins of blocks not in this deck held at their own levels ----------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibgm  ibgm   0 0.6
vibcmp ibcmp  0 0.6
vibdv2 ibdv2  0 {vdd25 - 1.2}
vibc2c ibc2c  0 {vdd25 - 1.2}

* ---- CTRL: gmprop and idac stand in as one sink ---------------------------------------------------
* At code 32 with gmprop balanced the two sink 156 uA from CTRL at 1.55 V, with 62 to 70 fF on their
* outputs from 0.1 to 1 GHz (bias, gmprop and idac alone, tt, schematic, 2026-12-21). The DAC's cells
* copy IBDAC (20 uA), so the stand-in copies IBDAC, taken into the DAC's own reference diode, 7.8 times.
vmdac  ibdac  ldac  0
xldac  ldac   ldac  0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
fctrl  ctrl   0     vmdac 7.8
Cctrl  ctrl   0     65f
Cw_ctrl ctrl  0     15f

* ---- ring and its bands ---------------------------------------------------------------------------
xring vdd25 0 ctrl ibring p1 n1 p2 n2 p3 n3 ring
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- the ring's taps ------------------------------------------------------------------------------
* stage 1: the detector, off (PDEN low, window closed)
xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn ccspd
* stage 2: the divider's buffer into the first div2, which toggles; the second div2 stands as its
* clock input's capacitance alone, 15 to 17 fF from 0.8 to 2.4 GHz (AC at a balanced clock, tt)
xbufd vdd25 0 p2 n2 bdp bdn ibbufd cmlbuf
xdv1 vdd25 0 bdp bdn q1p q1n ibdv1 div2
Cdv2p q1p 0 16f
Cdv2n q1n 0 16f
* stage 3: the driver's buffer, the driver with its bondpads, 100 ohm and 1 pF a side off chip
xbufo vdd25 0 p3 n3 bop bon ibbufo cmlbuf
xdrv vdd25 0 bop bon padp padn ibdrv drv
* the duty loop: the pads' mean difference back onto the buffer's loads
xdcc vdd25 0 padp padn bop bon dcc
rload  padp padn 100
cpadp  padp 0    1p
cpadn  padn 0    1p

* ---- wire-load estimates between blocks, as in blocks/tarcs.sp -------------------------------------
Cw_vcm  vcm  0 20f
Cw_p1   p1   0 3f
Cw_n1   n1   0 3f
Cw_p2   p2   0 3f
Cw_n2   n2   0 3f
Cw_p3   p3   0 3f
Cw_n3   n3   0 3f
Cw_bop  bop  0 10f
Cw_bon  bon  0 10f

* ---- start-up kicks -------------------------------------------------------------------------------
* The operating point is the ring's balanced state and the divider's metastable one: a charge kick
* starts each, as noise would on silicon.
ikick  n1 p1  pulse(0 200u 10p 10p 10p 100p 1)
ikick1 0  q1p pulse(0 50u 50p 10p 10p 80p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vntol 10 uV and abstol 100 pA as in the ring bench; noopiter: plain Newton never finds this
* operating point, so go straight to gmin stepping
option klu vntol=1e-5 abstol=1e-10 noopiter
save padp padn bop bon p3 n3

* ---- bands at code 32 and steps, by the corner's 2.5 V rail ---------------------------------------
compose target  values 3.2e9 1.6e9
compose band    values 11    44
compose step    values 5e-12 10e-12
let rail = @vdd25[dc]
if rail lt 2.45
 compose band   values 3     34
 compose step   values 5e-12 6e-12
end
if rail gt 2.55
 compose band   values 17    56
 compose step   values 5e-12 8e-12
end
let stop = 10e-9

let k = 0
while k lt 2
 let bandk = band[k]
 let stepk = step[k]
 alter vband dc = bandk
 tran $&stepk $&stop 0 $&stepk

 * a stopped transient fails the bench, with its CPU time
 let reached = time[length(time) - 1]
 if reached lt stop * 0.9999
  echo "Error: ringdrv: the transient stopped at $&reached s of $&stop s, band $&bandk"
  shell python3 -c "import os; p=[os.getppid()]; [p.append(int(open('/proc/%d/stat'%p[-1]).read().split()[3])) for k in range(3)]; n=[q for q in p if open('/proc/%d/comm'%q).read().strip()=='ngspice'][0]; f=open('/proc/%d/stat'%n).read().split(); print(); print('cpu_min','=','%.3f'%((int(f[13])+int(f[14]))/os.sysconf('SC_CLK_TCK')/60))"
  quit 1
 end

 let vpad = v(padp) - v(padn)
 let vbuf = v(bop) - v(bon)
 let vring = v(p3) - v(n3)
 if k = 0
  wrdata ringdrv_3g2.txt vpad vbuf vring
 else
  wrdata ringdrv_1g6.txt vpad vbuf vring
 end
 setplot const
 destroy all
 let k = k + 1
end
let band_3g2 = band[0]
let band_1g6 = band[1]
echo "band_3g2 = $&band_3g2"
echo "band_1g6 = $&band_1g6"
echo "code = 32"

* CPU time of this ngspice process, for duty.py's cpu_min
shell python3 -c "import os; p=[os.getppid()]; [p.append(int(open('/proc/%d/stat'%p[-1]).read().split()[3])) for k in range(3)]; n=[q for q in p if open('/proc/%d/comm'%q).read().strip()=='ngspice'][0]; f=open('/proc/%d/stat'%n).read().split(); print(); print('ngspice_cpu_min','=','%.3f'%((int(f[13])+int(f[14]))/os.sysconf('SC_CLK_TCK')/60))"
.endc
.end
