bias dev bench: output currents into stand-in loads, VCM, supply current, EN off, start-up
* Loads: the 1.2 V blocks' IB inputs are diode-connected sg13_lv NMOS (0.5 to 0.7 V); the 2.5 V
* blocks' IB inputs are sg13_hv PMOS diodes from VDD25 (node near 1.5 V, the low end of the
* 1.5 to 2.0 V range, the hardest for the cascodes). Zero-volt sources measure each current.
* Start-up: VDD12 and EN (tied to it) ramp from 0 to {vdd} in 1 us from an all-zero state, VDD25 on.
* Enable: a second copy (xbiase, same loads) with VDD12 up and EN low (core clamped at zero
* current) until 0.5 us, then EN rises in 100 ps: only the start-up circuit can leave zero there.

V12 vdd12 0 dc {vdd} pwl(0 0 1u {vdd})
V25 vdd25 0 dc {vdd25}
VEN en 0 dc {vdd} pwl(0 0 1u {vdd})
* EN tied high: follows VDD12 in the start-up transient

xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias

* 1.2 V block inputs: NMOS diodes (gmprop 10 uA, idac 20 uA, cmp 20 uA)
VAGM ibgm lgm 0
xlgm lgm lgm 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VADAC ibdac ldac 0
xldac ldac ldac 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VACMP ibcmp lcmp 0
xlcmp lcmp lcmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* detector's VCM: DC load near zero (its leak resistors return to VCM), 100 fF of wiring
CLvcm vcm 0 100f

* 2.5 V block inputs: hv PMOS diodes from VDD25, sunk by the bias
VARING lring ibring 0
xlring lring lring vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VABUFD lbufd ibbufd 0
xlbufd lbufd lbufd vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VABUFO lbufo ibbufo 0
xlbufo lbufo lbufo vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADV1 ldv1 ibdv1 0
xldv1 ldv1 ldv1 vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADV2 ldv2 ibdv2 0
xldv2 ldv2 ldv2 vdd25 vdd25 sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
VAC2C lc2c ibc2c 0
xlc2c lc2c lc2c vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADRV ldrv ibdrv 0
xldrv ldrv ldrv vdd25 vdd25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---- enable-step copy ----
V12E vdd12e 0 dc {vdd}
V25E vdd25e 0 dc {vdd25}
VENE ene 0 dc 0 pwl(0 0 0.5u 0 0.5001u {vdd})
xbiase vdd12e vdd25e 0 ene vcme ibgme ibdace ibcmpe ibringe ibbufde ibbufoe ibdv1e ibdv2e ibc2ce ibdrve bias
VAGME ibgme lgme 0
xlgme lgme lgme 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
VADACE ibdace ldace 0
xldace ldace ldace 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VACMPE ibcmpe lcmpe 0
xlcmpe lcmpe lcmpe 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CLvcmE vcme 0 100f

VARINGE lringe ibringe 0
xlringe lringe lringe vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VABUFDE lbufde ibbufde 0
xlbufde lbufde lbufde vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VABUFOE lbufoe ibbufoe 0
xlbufoe lbufoe lbufoe vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADV1E ldv1e ibdv1e 0
xldv1e ldv1e ldv1e vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADV2E ldv2e ibdv2e 0
xldv2e ldv2e ldv2e vdd25e vdd25e sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
VAC2CE lc2ce ibc2ce 0
xlc2ce lc2ce lc2ce vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VADRVE ldrve ibdrve 0
xldrve ldrve ldrve vdd25e vdd25e sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
op
let ibgm_ua = i(VAGM)*1e6
let ibdac_ua = i(VADAC)*1e6
let ibcmp_ua = i(VACMP)*1e6
let ibring_ua = i(VARING)*1e6
let ibbufd_ua = i(VABUFD)*1e6
let ibbufo_ua = i(VABUFO)*1e6
let ibdv1_ua = i(VADV1)*1e6
let ibdv2_ua = i(VADV2)*1e6
let ibc2c_ua = i(VAC2C)*1e6
let ibdrv_ua = i(VADRV)*1e6
let vcm_v = v(vcm)
let idd12_ua = -i(V12)*1e6
let idd12_own_ua = idd12_ua - ibgm_ua - ibdac_ua - ibcmp_ua
let idd25_ua = -i(V25)*1e6
let vload_gm_v = v(lgm)
let vload_dac_v = v(ldac)
let vload_ring_v = v(lring)
let vload_dv2_v = v(ldv2)
let vcas_ring_v = v(xbias.cring)
let vng_v = v(xbias.ng)
let vpg_v = v(xbias.pg)
let vx_v = v(xbias.x)
let vnb_v = v(xbias.nb)
echo "ibgm_ua = $&ibgm_ua"
echo "ibdac_ua = $&ibdac_ua"
echo "ibcmp_ua = $&ibcmp_ua"
echo "ibring_ua = $&ibring_ua"
echo "ibbufd_ua = $&ibbufd_ua"
echo "ibbufo_ua = $&ibbufo_ua"
echo "ibdv1_ua = $&ibdv1_ua"
echo "ibdv2_ua = $&ibdv2_ua"
echo "ibc2c_ua = $&ibc2c_ua"
echo "ibdrv_ua = $&ibdrv_ua"
echo "vcm_v = $&vcm_v"
echo "idd12_ua = $&idd12_ua"
echo "idd12_own_ua = $&idd12_own_ua"
echo "idd25_ua = $&idd25_ua"
echo "vload_gm_v = $&vload_gm_v"
echo "vload_dac_v = $&vload_dac_v"
echo "vload_ring_v = $&vload_ring_v"
echo "vload_dv2_v = $&vload_dv2_v"
echo "vcas_ring_v = $&vcas_ring_v"
echo "vng_v = $&vng_v"
echo "vpg_v = $&vpg_v"
echo "vx_v = $&vx_v"
echo "vnb_v = $&vnb_v"

* start-up targets: 90 % of the operating point's values
let tgt_gm = 0.9*ibgm_ua/1e6
let tgt_ring = 0.9*ibring_ua/1e6
let tgt_dv2 = 0.9*ibdv2_ua/1e6
let tgt_vcm = 0.9*vcm_v
set tgt_gm = $&tgt_gm
set tgt_ring = $&tgt_ring
set tgt_dv2 = $&tgt_dv2
set tgt_vcm = $&tgt_vcm

* compliance: VDD25 0.5 V lower puts the 2.5 V block nodes near 1.0 V
let v25nom = v(vdd25)
let v25lo = v(vdd25) - 0.5
set v25nom = $&v25nom
set v25lo = $&v25lo
alter V25 dc = $v25lo
op
let ibring_lo_ua = i(VARING)*1e6
let ibdv2_lo_ua = i(VADV2)*1e6
let vload_ring_lo_v = v(lring)
echo "ibring_lo_ua = $&ibring_lo_ua"
echo "ibdv2_lo_ua = $&ibdv2_lo_ua"
echo "vload_ring_lo_v = $&vload_ring_lo_v"
alter V25 dc = $v25nom

* start-up: from all-zero, VDD12 and EN ramp 0 to vdd in 1 us
tran 2n 4u 0 2n
meas tran t_gm when i(VAGM)=$tgt_gm rise=1
meas tran t_ring when i(VARING)=$tgt_ring rise=1
meas tran t_dv2 when i(VADV2)=$tgt_dv2 rise=1
meas tran t_vcm when v(vcm)=$tgt_vcm rise=1
meas tran ibgm_end find i(VAGM) at=4u
meas tran ibring_end find i(VARING) at=4u
meas tran vcm_end find v(vcm) at=4u
meas tran ibring_pk max i(VARING) from=0 to=4u
let t_start_us = 1e6*t_gm
if 1e6*t_ring > t_start_us
  let t_start_us = 1e6*t_ring
end
if t_dv2*1e6 > t_start_us
  let t_start_us = 1e6*t_dv2
end
let t_vcm_us = 1e6*t_vcm
let ibgm_tran_ua = 1e6*ibgm_end
let ibring_tran_ua = 1e6*ibring_end
let ibring_peak_ua = 1e6*ibring_pk
meas tran te_gm when i(VAGME)=$tgt_gm rise=1
meas tran te_ring when i(VARINGE)=$tgt_ring rise=1
meas tran te_dv2 when i(VADV2E)=$tgt_dv2 rise=1
meas tran ibgme_end find i(VAGME) at=4u
meas tran ibringe_end find i(VARINGE) at=4u
let t_en_us = 1e6*te_gm - 0.5
if 1e6*te_ring - 0.5 > t_en_us
  let t_en_us = 1e6*te_ring - 0.5
end
if 1e6*te_dv2 - 0.5 > t_en_us
  let t_en_us = 1e6*te_dv2 - 0.5
end
let ibgm_en_ua = 1e6*ibgme_end
let ibring_en_ua = 1e6*ibringe_end
let vcm_tran_v = vcm_end
echo "t_start_us = $&t_start_us"
echo "t_vcm_us = $&t_vcm_us"
echo "ibgm_tran_ua = $&ibgm_tran_ua"
echo "ibring_tran_ua = $&ibring_tran_ua"
echo "ibring_peak_ua = $&ibring_peak_ua"
echo "t_en_us = $&t_en_us"
echo "ibgm_en_ua = $&ibgm_en_ua"
echo "ibring_en_ua = $&ibring_en_ua"
echo "vcm_tran_v = $&vcm_tran_v"

* EN low: every current off
alter VEN dc=0
op
let ioff_src_na = (i(VAGM)+i(VADAC)+i(VACMP))*1e9
let ioff_sink_na = (i(VARING)+i(VABUFD)+i(VABUFO)+i(VADV1)+i(VADV2)+i(VAC2C)+i(VADRV))*1e9
let idd12_off_na = -i(V12)*1e9
let vcm_off_v = v(vcm)
echo "ioff_src_na = $&ioff_src_na"
echo "ioff_sink_na = $&ioff_sink_na"
echo "idd12_off_na = $&idd12_off_na"
echo "vcm_off_v = $&vcm_off_v"
.endc
.end
