ringdrv: Tarcs ring, output buffer and pad driver, duty at 3.2 and 1.6 GHz
* ------------------------------------------------------------------------------------------------
* ringdrv.sp  ring to pads at both ends of the range
* ------------------------------------------------------------------------------------------------
* Runs from a folder that holds setup.sp (benches/ringdrv/ringdrv.py writes it): the corner's
* models and blocks, .param vdd vdd25 code, and .csparam band_3g2 band_1g6 step_3g2 step_1g6
* rates. Each rate runs 10 ns from its own operating point at its band and the code, and writes
* ringdrv_3g2.txt or ringdrv_1g6.txt (time, PADP - PADN, BOP - BON, P3 - N3, CTRL's sink). A
* transient that stops with 'timestep too small' fails the bench; none is run again.
* By hand: write setup.sp beside a copy of this deck and run ngspice -b ringdrv.sp.

.include "setup.sp"

* ---- rails and static controls ------------------------------------------------------------------
* RCBYP low and TRIM = 5, as the loop holds them in lock; the detector is held (PDEN low, window shut)
vdd12  vdd12  0 {vdd}
vdd25  vdd25  0 {vdd25}
ven    en     0 {vdd}
vrcbyp rcbyp  0 0
vpden  pden   0 0
vsmp   smp    0 0
vsmpb  smpb   0 {vdd}
vtrim3 trim3d 0 0
vtrim2 trim2d 0 {vdd}
vtrim1 trim1d 0 0
vtrim0 trim0d 0 {vdd}

* ---- band: one source decoded to 1.2 V logic levels, into lshv ---------------------------------
* The decoded levels are bench stimuli. Each bit, and each TRIM bit, reaches its block through
* 1 kohm, about the output resistance of the logic's own drivers.
vband  bandv  0 0
bb5    b5d    0 v = {vdd} * (floor(v(bandv) / 32 + 0.01) - 2 * floor(v(bandv) / 64 + 0.01))
bb4    b4d    0 v = {vdd} * (floor(v(bandv) / 16 + 0.01) - 2 * floor(v(bandv) / 32 + 0.01))
bb3    b3d    0 v = {vdd} * (floor(v(bandv) / 8 + 0.01) - 2 * floor(v(bandv) / 16 + 0.01))
bb2    b2d    0 v = {vdd} * (floor(v(bandv) / 4 + 0.01) - 2 * floor(v(bandv) / 8 + 0.01))
bb1    b1d    0 v = {vdd} * (floor(v(bandv) / 2 + 0.01) - 2 * floor(v(bandv) / 4 + 0.01))
bb0    b0d    0 v = {vdd} * (floor(v(bandv) + 0.01) - 2 * floor(v(bandv) / 2 + 0.01))
rb5    b5d    b5    1k
rb4    b4d    b4    1k
rb3    b3d    b3    1k
rb2    b2d    b2    1k
rb1    b1d    b1    1k
rb0    b0d    b0    1k
rtrim3 trim3d trim3 1k
rtrim2 trim2d trim2 1k
rtrim1 trim1d trim1 1k
rtrim0 trim0d trim0 1k

* ---- bias; pins of blocks not in this deck held at their own levels ----------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibcmp ibcmp  0 0.6
vibdv2 ibdv2  0 {vdd25 - 1.2}
vibc2c ibc2c  0 {vdd25 - 1.2}

* ---- CTRL: gmprop at zero input, idac at the code ------------------------------------------------
* gmprop reads the held detector, whose leak keeps SP = SN = VCM.
xgm vdd12 vdd25 0 sp sn trim3 trim2 trim1 trim0 ibgm ctrl gmprop
* idac as its own core and cells: the cells that are on as one instance of idac_cell with m = code,
* those off as one with m = 63 - code, each input through 1 kohm / m, one logic driver a cell. The
* kit scales every MOS draw by 1 / sqrt(m), so a group draws the mean of its cells and the DAC's
* current keeps its spread over the samples.
xidac    vdd12 0 ibdac rcbyp ctrl xidac_vpb xidac_vr xidac_x idac_core
xidacon  vdd12 0 xidac_vpb xidac_vr xidac_x ton  idac_cell m={code}
xidacoff vdd12 0 xidac_vpb xidac_vr xidac_x toff idac_cell m={63 - code}
vton   tond   0 {vdd}
vtoff  toffd  0 0
rton   tond   ton  {1k / code}
rtoff  toffd  toff {1k / (63 - code)}
* 0 V probe of the current that gmprop and idac sink from the ring
vsink  ctrl   ctrlr 0

* ---- ring and its bands ---------------------------------------------------------------------------
xring vdd25 0 ctrlr ibring p1 n1 p2 n2 p3 n3 ring
xlshv vdd12 vdd25 0 b5 b4 b3 b2 b1 b0 bh5 bh4 bh3 bh2 bh1 bh0 lshv
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- the ring's taps ------------------------------------------------------------------------------
* stage 1: the detector, held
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
Cw_ctrl ctrl 0 15f
Cw_sp   sp   0 2f
Cw_sn   sn   0 2f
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
* operating point, so go straight to gmin stepping. The default sparse solver, not KLU: at ss_hot
* KLU ended 3 of 40 mismatch samples' operating points on a singular matrix in gmprop's string
* (doc/notes/ringdrv-ctrl-blocks.md).
option vntol=1e-5 abstol=1e-10 noopiter
save padp padn bop bon p3 n3 i(vsink)

* ---- one transient a rate ----------------------------------------------------------------------
let band = vector(2)
let step = vector(2)
let band[0] = band_3g2
let band[1] = band_1g6
let step[0] = step_3g2
let step[1] = step_1g6
let stop = 10e-9

let k = 0
while k lt rates
 let bandk = band[k]
 let stepk = step[k]
 alter vband dc = bandk
 tran $&stepk $&stop 0 $&stepk

 * a stopped transient fails the bench
 let reached = time[length(time) - 1]
 if reached lt stop * 0.9999
  echo "Error: ringdrv: the transient stopped at $&reached s of $&stop s, band $&bandk"
  quit 1
 end

 let vpad = v(padp) - v(padn)
 let vbuf = v(bop) - v(bon)
 let vring = v(p3) - v(n3)
 let isink = -i(vsink)
 if k = 0
  wrdata ringdrv_3g2.txt vpad vbuf vring isink
 else
  wrdata ringdrv_1g6.txt vpad vbuf vring isink
 end
 setplot const
 destroy all
 let k = k + 1
end
.endc
.end
