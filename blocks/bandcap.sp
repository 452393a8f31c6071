* bandcap: 6-bit binary band capacitor bank for one ring stage (placed on P and N of every stage).
* Bit k: cap_cmim (2^k units) from P to node A, the same from N to node B, and one sg13_hv NMOS
* switch between A and B (a floating differential switch: each side sees half its on-resistance).
* Band code B = 0 (all BH low) is the fastest band. With BH low, A and B are pulled to VDD25 by a
* weak PMOS, so the switch sits at Vgs = -2.5 V and its junctions at 2.5 V reverse bias (least
* off-state capacitance); with BH high, a weak NMOS holds A and B at 0 V so the switch has the full
* 2.5 V of gate drive. The pull devices are long and narrow: they load the ring node with < 1 fF and
* 100 kohm-class, and settle a band change in about 30 ns (the band search dwells 640 ns).
* Unit capacitor: cap_cmim 2.3 um x 2.3 um, 8.3 fF (1.5 fF/um2 plus 40 aF/um of edge), half the
* 32-band unit: 63 units span the same 0.52 pF in half the step (the fastest step about 3% of f).

.subckt bandcap_bit VDD25 VSS P N BH
.param nu=1
xcp P A cap_cmim w=2.3u l=2.3u m={nu}                                                           $ nu units from P
xcn N B cap_cmim w=2.3u l=2.3u m={nu}                                                           $ nu units from N
xms A BH B VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={nu}           $ 1.8 kohm a half unit on: w (R/2) C = 0.11 at 2.5 GHz, as before (a 5 kohm switch on 16.6 fF stopped the ring)
* bias of the floating switch terminals (inverter action: A = B = not BH)
xmpa A BH VDD25 VDD25 sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ weak pull-up: off state at 2.5 V reverse bias
xmpb B BH VDD25 VDD25 sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as xmpa
xmna A BH VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ weak pull-down: on state at Vgs = 2.5 V
xmnb B BH VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ as xmna
.ends bandcap_bit

.subckt bandcap VDD25 VSS P N BH5 BH4 BH3 BH2 BH1 BH0
xb5 VDD25 VSS P N BH5 bandcap_bit nu=32
xb4 VDD25 VSS P N BH4 bandcap_bit nu=16
xb3 VDD25 VSS P N BH3 bandcap_bit nu=8
xb2 VDD25 VSS P N BH2 bandcap_bit nu=4
xb1 VDD25 VSS P N BH1 bandcap_bit nu=2
xb0 VDD25 VSS P N BH0 bandcap_bit nu=1
.ends bandcap
