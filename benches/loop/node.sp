* Tarcs sample node: capacitance and leak at the operating point
* ------------------------------------------------------------------------------------------------
* node.sp: the detector's sample node SP, loaded by gmprop and cmp
* ------------------------------------------------------------------------------------------------
* benches/loop.py writes setup.sp (models and blocks) and params.sp (rails, trim) beside it.

.include setup.sp
.include params.sp

vdd12 vdd12 0 {vdd}
vdd25 vdd25 0 {vdd25}
ven   en    0 {vdd}

xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias

* detector on, window closed, taps at the ring's common level
vrp   rp   0 2.3
vrn   rn   0 2.3
vsmp  smp  0 0
vsmpb smpb 0 {vdd}
vpden pden 0 {vdd}
vstb  stb  0 0
xccspd vdd12 0 rp rn smp smpb pden vcm sp sn ccspd

* its loads
vtrim3 trim3 0 {vdd * trim3}
vtrim2 trim2 0 {vdd * trim2}
vtrim1 trim1 0 {vdd * trim1}
vtrim0 trim0 0 {vdd * trim0}
xgm   vdd12 vdd25 0 sp sn trim3 trim2 trim1 trim0 ibgm ctrl gmprop
vctrl ctrl 0 2.1
xcmp  vdd12 0 ibcmp sp sn stb dec cmp

* the top level's wire-load estimates on SP and SN
cw_sp sp 0 2f
cw_sn sn 0 2f

iac 0 sp dc 0 ac 1

.control
set noaskquit
op
ac lin 1 1e9 1e9
let y = 1 / v(sp)
let cnode = imag(y) / (2 * 3.14159265 * 1e9)
let gnode = real(y)
print cnode gnode
.endc

.end
