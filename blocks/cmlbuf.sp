* cmlbuf: 1 mA CML buffer on npn13G2 with rppd loads, 2.5 V domain.
* Two instances: ring stage 2 -> first div2 clock input, ring stage 3 -> drv.
* In:  IP/IN at ring level (top at VDD25, 0.3 to 0.45 V single-ended swing, CM about VDD25 - 0.2 V).
* Out: OP/ON top at VDD25, 0.40 V single-ended swing (1 mA x 400 ohm; 0.46 V peak to peak with the
*       edges' overshoot at 3.2 GHz), CM VDD25 - 0.2 V, in phase with IP - IN.
* Bias: IB = 50 uA sunk by bias from the IB pin; hv PMOS diode and 1:2 mirror into an npn diode with
*       beta helper; tail ratio 20 (1 mA) set by emitter area (equal density, 100 uA per Nx) and
*       equal degeneration (0.3 V).
* Input capacitance (ring load): 11.7 fF per side at the balanced point, 3.2 GHz, incl. the 3 fF wire
*       estimate (benches/blocks/div_tb.sp, cin_ff, tt).
* Supply: 1 mA tail + 0.1 mA diode + 27 uA helper + the 50 uA IB itself: 1.18 mA from VDD25.
* Self-heating: every npn13G2 here runs with selft=0. With the kit's default (selft=1) ngspice 45
*      reports "temperature limiting function received NaN" and the chain's transients stall at
*      random times ("timestep too small", 7.5e-24 s, at an npn) whatever the method or step;
*      selft=0 clears it (a known fault of the kit's HBT model). The heating it leaves out is 1.6 to 4.7 K
*      per device (thermal nodes at tt), a few mV of Vbe. See doc/notes/div-selfheat-nan.md.
.subckt cmlbuf VDD25 VSS IP IN OP ON IB
* --- bias mirror ---
* hv PMOS diode: 2 x 10u/1u, 50 uA at Vsg about 1.05 V (Vov 0.25 V): IB pin near 1.45 V leaves bias's cascode room
xmpd IB IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* hv PMOS 1:2 copy (100 uA) into the npn diode (drain at 2 Vbe + 0.3 V, about 1.85 V: Vsd 0.65 V, saturated)
xmpm nd IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* decoupling of the PSP mirror's output node, 26u x 26u (1 pF): the divider branch at ss_hot stopped
* 6 of 42 runs without it and 0 of 42 with it. It is also the helper loop's dominant pole: with the
* 340 fF on nb alone, a current into nd peaked 5 dB at 0.63 GHz on nb at ss_hot; with it, none
xcnd nd VSS cap_cmim w=26u l=26u
* npn diode: 100 uA in Nx=1 (100 uA per Nx, as the tail)
xqd nd nb ed VSS npn13G2 Nx=1 selft=0
* diode degeneration: 0.3 V at 100 uA, 3 kohm (10 x the tail's)
xred ed VSS VSS rppd w=0.5u l=5.566u
* beta helper: removes the tail's base current (1 mA / beta ~ 4 uA, 4% of 100 uA) from the diode
xqh VDD25 nd nb VSS npn13G2 Nx=1 selft=0
* helper pull-down: about 27 uA at 1.1 V keeps the helper fast and the loop stable
xrh nb VSS VSS rppd w=0.5u l=81.5u
* tail-base decoupling, 15u x 15u (340 fF): the switching tails kick nb through their Cbc at 2 f
* (90 mV p-p without it); also rolls off the helper loop at nb
xcb nb VSS cap_cmim w=15u l=15u
* --- tail ---
* 1 mA tail in Nx=10 (100 uA per Nx), 0.3 V across 300 ohm
xqt tail nb et VSS npn13G2 Nx=10 selft=0
xret et VSS VSS rppd w=2u l=2.045u
* --- switching pair ---
* Nx=1 at 1 mA: the smallest device near its fT peak, so the ring sees the least base capacitance
xq1 ON IP tail VSS npn13G2 Nx=1 selft=0
xq2 OP IN tail VSS npn13G2 Nx=1 selft=0
* --- loads ---
* 400 ohm: 0.40 V single-ended swing at 1 mA; w=3u keeps 0.33 mA/um in the poly
xrl1 VDD25 ON VSS rppd w=3u l=4.355u
xrl2 VDD25 OP VSS rppd w=3u l=4.355u
* --- wire loads ---
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_IP IP VSS 3f
* wire-load estimate: 30 um of Metal2 at 0.1 fF/um
Cw_IN IN VSS 3f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um
Cw_OP OP VSS 4f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um
Cw_ON ON VSS 4f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_IB IB VSS 10f
.ends cmlbuf
