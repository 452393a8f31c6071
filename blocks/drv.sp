* drv: Tarcs CML pad driver
*
* npn13G2 differential pair with a 6 mA tail, collectors on the pads, 2 x 50 ohm rppd
* back-termination to VDD25, the kit's bondpad on each pad. Into an external 100 ohm differential
* load each side sees 25 ohm: 6 mA x 25 ohm = 150 mV a side, 300 mVppd.
* Input from cmlbuf: CML, top at VDD25, 0.3 to 0.4 V single-ended swing.
* Polarity: PADP - PADN follows IP - IN.
* Tail: IB (50 uA sunk by bias) into an sg13_hv PMOS diode; a x10 hv PMOS mirror gives 0.5 mA into
* one npn13G2 unit diode; 12 units mirror it to 6 mA (emitter-degenerated, 0.2 V).
* Supply: 6 mA tail + 0.5 mA reference + 50 uA IB = 6.55 mA from VDD25 (budget 7.5 mA).
* Every npn13G2 has its self-heating node off (selft=0): with it on, NaN in the model's temperature
* limiting stopped transients (doc/notes/div-selfheat-nan.md); it leaves out a few mV of Vbe.
*
.subckt drv VDD25 VSS IP IN PADP PADN IB

* ---- output stage ----
xqn PADP IN E VSS npn13G2 Nx=6 selft=0
* IN high steers the tail to PADP (PADP low). Nx = 6: 6 mA is 1 mA per Nx, below peak-fT
* density and well inside the model's 3 mA per Nx
xqp PADN IP E VSS npn13G2 Nx=6 selft=0
* IP high: PADN low, PADP high
xrtp VDD25 PADP VSS rppd w=20u l=3.6u
* 50 ohm back-termination (3.6 / 20 squares plus heads); 20 um wide for 0.3 mA/um at 6 mA
xrtn VDD25 PADN VSS rppd w=20u l=3.6u
* 50 ohm back-termination, as xrtp
xpadp PADP bondpad
* kit bondpad on the positive pad
xpadn PADN bondpad
* kit bondpad on the negative pad

* ---- tail: 12 unit npn at 0.5 mA each, degenerated 0.2 V ----
xqt E BT ET VSS npn13G2 Nx=1 m=12 selft=0
* 12 units of the reference xqr: 6 mA; Vce near 1.4 V (E at VDD25 - Vbe, ET at 0.2 V), under 1.6 V
xret ET VSS VSS rppd w=2u l=2.9u m=12
* 12 copies of xrer: 33 ohm, 0.2 V of degeneration for matching
xqr BT BT ER VSS npn13G2 Nx=1 selft=0
* reference unit, diode-connected, 0.5 mA (1 unit density in the tail too)
xrer ER VSS VSS rppd w=2u l=2.9u
* about 0.4 kohm: 0.2 V at 0.5 mA
xcbt BT VSS cap_cmim w=20u l=20u
* 0.6 pF on the base line: holds the tail current against the 2f ripple on E coupled through Cbc

* ---- reference: IB (50 uA sunk by bias) to 0.5 mA ----
xmpd IB IB VDD25 VDD25 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv PMOS diode: Vsg about 1 V at 50 uA, so IB sits near 1.5 V (the bias's cascode works from 1 V)
xmpm BT IB VDD25 VDD25 sg13_hv_pmos w=10u l=0.45u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 10 copies of xmpd: 0.5 mA into the npn reference; Vsd about 1.5 V

* ---- wire-load estimates ----
Cw_IP IP VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_IN IN VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_PADP PADP VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_PADN PADN VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_IB IB VSS 10f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_BT BT VSS 5f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um

.ends drv
