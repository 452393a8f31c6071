* Tarcs comparator offset and sign: a staircase of SP - SN, one decision a step
* ------------------------------------------------------------------------------------------------
* cmp.sp: the comparator's input offset at the corner
* ------------------------------------------------------------------------------------------------
* Runs from a folder holding setup.sp (models, blocks, rails); benches/model.py writes it. By hand:
* ngspice -b cmp.sp beside it. Prints one line a cycle: SP - SN at the strobe and DEC after it.
*
* SP and SN are the detector's hold nodes: its Cs (cap_cmim) and leak rppd to a level that steps
* once a cycle, 1 ns into it. STB rises 7.5 ns into every 10 ns cycle through a kit inverter, the
* pulse shaper's output driver. Cycles 0 and 1 (-4 mV, +4 mV) show the sign; then SP - SN climbs
* from -2 to +2 mV in 0.25 mV steps.

.include "setup.sp"

vdd12 vdd12 0 {vdd}
vdd25 vdd25 0 {vdd25}
ven   en    0 {vdd}

* ---- bias; the outputs that no block here takes, into their loads' levels -----------------------
xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv bias
vlgm  ibgm   0 0.6
vldac ibdac  0 0.6
vlrng ibring 0 1.5
vlbfd ibbufd 0 1.5
vlbfo ibbufo 0 1.5
vldv1 ibdv1  0 1.5
vldv2 ibdv2  0 1.5
vlc2c ibc2c  0 1.5
vldrv ibdrv  0 1.5
Cw_vcm vcm 0 20f

* ---- strobe through a kit inverter ---------------------------------------------------------------
vstbb stbb 0 pulse({vdd} 0 7.45n 50p 50p 1n 10n)
xsp   stb stbb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn   stb stbb 0     0     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- the detector's hold nodes, stepped through their leak --------------------------------------
vhalf half 0 pwl(0 -0.002
+ 1n -0.002 10n -0.002 11n 0.002 20n 0.002 21n -0.001 30n -0.001 31n -0.000875 40n -0.000875
+ 41n -0.00075 50n -0.00075 51n -0.000625 60n -0.000625 61n -0.0005 70n -0.0005 71n -0.000375
+ 80n -0.000375 81n -0.00025 90n -0.00025 91n -0.000125 100n -0.000125 101n 0 110n 0
+ 111n 0.000125 120n 0.000125 121n 0.00025 130n 0.00025 131n 0.000375 140n 0.000375 141n 0.0005
+ 150n 0.0005 151n 0.000625 160n 0.000625 161n 0.00075 170n 0.00075 171n 0.000875 180n 0.000875
+ 181n 0.001 190n 0.001)
esp   sps vcm half 0 1
esn   sns vcm half 0 -1
xrlp  sps sp 0 rppd w=0.5u l=103u
xrln  sns sn 0 rppd w=0.5u l=103u
xcsp  sp 0 cap_cmim w=3.9u l=3.9u
xcsn  sn 0 cap_cmim w=3.9u l=3.9u
* gmprop's input, 14 fF from 1 to 100 MHz
cgmp  sp 0 14f
cgmn  sn 0 14f

xcmp  vdd12 0 ibcmp sp sn stb dec cmp
cdec  dec 0 10f
Cw_stb stb 0 6f

.control
set num_threads=1
option klu
tran 20p 190n
let vdiff = v(sp) - v(sn)
let k = 0
while k < 19
 let tstrobe = k*10n + 7.45n
 let tread = k*10n + 9.9n
 meas tran dv find vdiff at=$&tstrobe
 meas tran vdec find v(dec) at=$&tread
 echo "cycle $&k: dv = $&dv dec = $&vdec"
 let k = k + 1
end
rusage time
.endc
.end
