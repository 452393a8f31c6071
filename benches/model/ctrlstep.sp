* Tarcs ring tuning path: the ring's answer to a current step into CTRL
* ------------------------------------------------------------------------------------------------
* ctrlstep.sp: a current step into CTRL on the loaded ring
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails), ctrlstep.par (band, code, time base,
* step, run kind) and ctrlstep.ic (the start state, empty for the warm-up); benches/model.py writes
* all three. By hand: ngspice -b ctrlstep.sp beside them.
*
* The circuit is the ring bench's (benches/ring/ring.sp): the ring with its CTRL network and band
* banks, lshv, idac at the code with its cells merged, gmprop at zero input, the bias, and the ring's
* real taps (the detector with PDEN low and no window, the divider's buffer with both div2, the
* driver's buffer with the driver, its pads and 100 ohm). There are no reference edges.
*
* Three runs, each an ngspice process of its own:
*   warm = 1     the ring from its operating point, started by a kick, for tend; warm.txt holds the
*                tap and the nodes that ctrlstep.ic later starts from
*   warm = 0     the ring started mid-swing from the warm-up's end (ctrlstep.ic) for tend, with
*                stepped = 1: ictrl sunk from CTRL from tctrl on (the ring speeds up), step.txt
*                stepped = 0: the same run without the step, free.txt
* The stepped and unstepped runs are the same transient up to tctrl, so the ring's own settling and
* the dividers' load pattern cancel between their crossings.

.include "setup.sp"
.include "ctrlstep.par"
.include "ctrlstep.ic"

* ---- rails and static controls ---------------------------------------------------------------
vdd12  vdd12  0 {vdd}
vdd25  vdd25  0 {vdd25}
ven    en     0 {vdd}
vrcbyp rcbyp  0 {vdd}
vpden  pden   0 0
vsmp   smp    0 0
vsmpb  smpb   0 {vdd}
vtrim3 trim3  0 {vdd}
vtrim2 trim2  0 0
vtrim1 trim1  0 0
vtrim0 trim0  0 {vdd}

* ---- band and DAC code, the logic's levels behind 1 kohm ----------------------------------------
vband  bandv  0 {band}
vcode  codev  0 {code}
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

* ---- bias; the absent blocks' bias pins held at their own levels -----------------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vibcmp ibcmp 0 0.6
vibc2c ibc2c 0 {vdd25 - 1.2}

* ---- control path: gmprop at zero input, idac at the code --------------------------------------
xgm vdd12 vdd25 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl gmprop
* idac's 63 cells in six groups of m = 1 .. 32 instances of idac_cell, code k on the groups of its
* binary digits, as the ring deck writes them (doc/notes/loop-idac-merge.md). Each group's input
* comes through 1 kohm / m, one logic driver a cell.
xidac vdd12 0 ibdac rcbyp ctrl xidac_vpb xidac_vr xidac_x idac_core
xidacg0 vdd12 0 xidac_vpb xidac_vr xidac_x tg0 idac_cell m=1
xidacg1 vdd12 0 xidac_vpb xidac_vr xidac_x tg1 idac_cell m=2
xidacg2 vdd12 0 xidac_vpb xidac_vr xidac_x tg2 idac_cell m=4
xidacg3 vdd12 0 xidac_vpb xidac_vr xidac_x tg3 idac_cell m=8
xidacg4 vdd12 0 xidac_vpb xidac_vr xidac_x tg4 idac_cell m=16
xidacg5 vdd12 0 xidac_vpb xidac_vr xidac_x tg5 idac_cell m=32
bg0   tg0d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499)) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 2))
bg1   tg1d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 2) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 4))
bg2   tg2d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 4) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 8))
bg3   tg3d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 8) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 16))
bg4   tg4d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 16) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 32))
bg5   tg5d 0 v = {vdd} * (floor((min(max(v(codev), 0), 63) + 0.499) / 32) - 2 * floor((min(max(v(codev), 0), 63) + 0.499) / 64))
rg0   tg0d  tg0  1k
rg1   tg1d  tg1  500
rg2   tg2d  tg2  250
rg3   tg3d  tg3  125
rg4   tg4d  tg4  62.5
rg5   tg5d  tg5  31.25
vmeas ctrl ctrlr 0

* ---- ring and its bands ----------------------------------------------------------------------
xring vdd25 0 ctrlr ibring p1 n1 p2 n2 p3 n3 ring
xlshv vdd12 vdd25 0 b5 b4 b3 b2 b1 b0 bh5 bh4 bh3 bh2 bh1 bh0 lshv
xband1 vdd25 0 p1 n1 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband2 vdd25 0 p2 n2 bh5 bh4 bh3 bh2 bh1 bh0 bandcap
xband3 vdd25 0 p3 n3 bh5 bh4 bh3 bh2 bh1 bh0 bandcap

* ---- the ring's real taps --------------------------------------------------------------------
xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn ccspd
xbufd vdd25 0 p2 n2 bdp bdn ibbufd cmlbuf
xdv1 vdd25 0 bdp bdn q1p q1n ibdv1 div2
xdv2 vdd25 0 q1p q1n q2p q2n ibdv2 div2
xbufo vdd25 0 p3 n3 bop bon ibbufo cmlbuf
xdrv vdd25 0 bop bon padp padn ibdrv drv
rload padp padn 100
cpadp padp 0 1p
cpadn padn 0 1p

* ---- wire-load estimates between blocks, as in blocks/tarcs.sp ------------------------------
Cw_ctrl ctrl 0 15f
Cw_vcm vcm 0 20f
Cw_p1 p1 0 3f
Cw_n1 n1 0 3f
Cw_p2 p2 0 3f
Cw_n2 n2 0 3f
Cw_p3 p3 0 3f
Cw_n3 n3 0 3f
Cw_bop bop 0 10f
Cw_bon bon 0 10f
Cw_q2p q2p 0 3f
Cw_q2n q2n 0 3f

* ---- start-up kicks (warm-up only), the step -----------------------------------------------------
* The warm-up starts the ring and the dividers from their balanced operating point by kicks, as
* the ring deck does. A run from ctrlstep.ic starts with them swinging and takes no kick.
ikick  n1  p1  pulse(0 {200u * warm} 10p 10p 10p 100p 1)
ikick1 0   q1p pulse(0 {50u * warm} 50p 10p 10p 80p 1)
ikick2 0   q2p pulse(0 {50u * warm} 50p 10p 10p 80p 1)
* the same source in both runs, so that both take the same time points up to the step
istep  ctrl 0 pulse(0 {ictrl * stepped} {tctrl} 10p 10p 1 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu vntol=1e-5 abstol=1e-10
if warm > 0
  * the swinging nets, which start the later runs at the last instant, and the slow nodes, which
  * start them at their means over the last period
  set swinging = ( xring.xs1.ef xring.xs1.el xring.xs2.ef xring.xs2.el xring.xs3.ef xring.xs3.el xring.ed )
  set slow = ( xring.nvd xring.nvc xring.g2p xring.g2n xring.g3p xring.g3n vcm xccspd.gp xccspd.gn xccspd.xpp xccspd.xpn xccspd.xnp xccspd.xnn )
  set banks = ( xband1.xb5.a xband1.xb5.b xband1.xb4.a xband1.xb4.b xband1.xb3.a xband1.xb3.b xband1.xb2.a xband1.xb2.b xband1.xb1.a xband1.xb1.b xband1.xb0.a xband1.xb0.b xband2.xb5.a xband2.xb5.b xband2.xb4.a xband2.xb4.b xband2.xb3.a xband2.xb3.b xband2.xb2.a xband2.xb2.b xband2.xb1.a xband2.xb1.b xband2.xb0.a xband2.xb0.b xband3.xb5.a xband3.xb5.b xband3.xb4.a xband3.xb4.b xband3.xb3.a xband3.xb3.b xband3.xb2.a xband3.xb2.b xband3.xb1.a xband3.xb1.b xband3.xb0.a xband3.xb0.b )
  save p1 n1 $swinging $slow $banks
  tran $&tstep $&tend 0 $&tstep
  wrdata warm.txt p1 n1 $swinging $slow $banks
else
  save p1 n1 ctrlr i(vmeas)
  tran $&tstep $&tend 0 $&tstep
  let vp = v(p1)
  let vn = v(n1)
  let vctrl = v(ctrlr)
  let isink = -i(vmeas)
  if stepped > 0
    wrdata step.txt vp vn vctrl isink
  else
    wrdata free.txt vp vn vctrl isink
  end
end
rusage time
.endc
.end
