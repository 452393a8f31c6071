# Tarcs blocks: ports, conventions and first-cut targets

The contract between the leaf blocks of the first transistor loop. Each block is one file,
blocks/NAME.sp, holding `.subckt NAME` with exactly the ports below, in this order. blocks/tarcs.sp
is the top level; it instantiates the leaf blocks and is not a listed cell. Buses are spelled bit by
bit, most significant bit first (SEL2 SEL1 SEL0).

## Supplies and signs

- VDD12: the 1.2 V rail ({vdd} in decks). VDD25: the 2.5 V rail ({vdd25}). VSS: ground. No block
  holds a fixed supply value; decks pass the corner's rails.
- Ring frequency rises with the current sunk from CTRL (Kring > 0 in Hz per A sunk).
- Lock point: the rising zero crossing of the ring tap (RP - RN = P1 - N1) at the centre of the
  sampling window. Ring late (crossing after the window centre) gives SP > SN.
- gmprop sinks Iq + Gm (V(SP) - V(SN)) from CTRL: a late ring is sped up.
- cmp: DEC = 1 when V(SP) > V(SN) at the STB edge; the accumulator then steps up, and a higher
  DAC code sinks more current from CTRL (faster ring).
- Band code B[5:0]: B = 0 is the fastest band (no band capacitance switched in), B = 63 the slowest.
  A band step switches in 8.3 fF on each ring node, about 3% of f at the fast end.

## Reference currents (bias)

The 1.2 V blocks receive a current sourced by bias into their IB pin (the block sinks it to VSS
through a diode-connected NMOS). The 2.5 V blocks give up a current sunk by bias from their IB pin
through an sg13_hv NMOS cascode (the block mirrors it from VDD25 with sg13_hv PMOS). All derive from
one rppd-defined reference, so the detector's gm, gmprop's degeneration, the leak and the idac cell
track (D5).

| bias port | value | direction | load |
|---|---|---|---|
| IBGM | 10 uA | sourced into the block | gmprop |
| IBDAC | 20 uA | sourced into the block | idac |
| IBCMP | 20 uA | sourced into the block | cmp |
| IBRING, IBBUFD, IBBUFO, IBDV1, IBC2C, IBDRV | 50 uA each | sunk from the block | ring, cmlbuf (divider), cmlbuf (driver), div2 (first), cml2cmos, drv |
| IBDV2 | 30 uA | sunk from the block | div2 (second): the same cell as the first, at 3/5 of its current |
| VCM | 0.6 V | voltage, rppd divider with cap_cmim decoupling | ccspd |

## Ports

| block | .subckt ports, in order | first-cut targets |
|---|---|---|
| bias | VDD12 VDD25 VSS EN VCM IBGM IBDAC IBCMP IBRING IBBUFD IBBUFO IBDV1 IBDV2 IBC2C IBDRV | beta multiplier on rppd with start-up; 0.2 mA from 1.2 V beside the delivered currents; EN high enables |
| refrx | VDD12 VSS REFIN REF REFB | AC-coupled self-biased inverter; REFIN from a 50 ohm source, 200 ps edges, 0.6 to 1.2 Vpp; REF, REFB full-swing 1.2 V |
| pulse | VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE | at REF's rising edge a window SMP (SMPB its complement) of 140, 160, 190, 225, 280 ps for SEL = 4, 3, 2, 1, 0 (N = 32 .. 16); SMP/SMPB skew < 10 ps; STB rises 0.3 ns after the window ends; MID >= 0.7 ns after REF, LATE >= 0.7 ns after MID |
| ccspd | VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN | RP/RN from ring stage 1, AC-coupled inside (cap_cmim, rppd to VCM); complementary NMOS+PMOS transconductors gated by SMP/SMPB, integrating onto Cs (30 fF a side), sample node <= 90 fF with its loads; rppd leak to VCM with tau 3 to 5 ns; switch off-current 20x below the leak; PDEN low holds SP = SN = VCM within 5 mV (enables in series with the switches); kick into the ring < 0.5 fC |
| gmprop | VDD12 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL | sinks Iq + Gm (SP - SN) from CTRL through an sg13_hv cascode; Iq about 16 uA; Gm about 7.3 uA/V at TRIM = 7, x1.1 a step, x0.5 at 0 to x2.1 at 15; linear over +/-0.8 V with at least 6 uA there at TRIM 7 (not met: +0.44 / -0.22 V at tt, doc/notes/gmprop-hold-range.md); offset < 5 mV; 0.3 mA |
| cmp | VDD12 VSS IB SP SN STB DEC | preamp then StrongARM, clocked by STB's rising edge; DEC held (SR latch) until the next STB; kickback on SP/SN < 0.5 mV; offset < 25 mV (3 sigma) |
| idac | VDD12 VSS IB RCBYP CTRL T62 .. T0 | 63 thermometer cells of Icell = 4 uA sunk from CTRL through sg13_hv cascodes (0 to 252 uA); current-steering cells of three devices: an always-on PMOS source and a PMOS steering pair, its summing-side switch on a static reference VR from the core and its dump switch driven by T alone, to VSS; rppd/cap_cmim RC in the output mirror, pole 0.5 to 1 MHz, bypassed when RCBYP = 1 |
| ring | VDD25 VSS CTRL IB P1 N1 P2 N2 P3 N3 | 3-stage interpolating CML, npn13G2 pairs, rppd loads, 6 mA at 2.5 V; CTRL is a current-summing node inside (rppd to VDD25) whose voltage steers each stage's tail between its fast and delayed pair; sink 16 to 268 uA moves f by about 12%; dummy taps so that each stage sees the same load (stage 1: ccspd + dummy cmlbuf input; 2 and 3: cmlbuf + dummy ccspd tap with the detector's two gate devices) |
| bandcap | VDD25 VSS P N BH5 BH4 BH3 BH2 BH1 BH0 | 6-bit binary cap_cmim (unit 8.3 fF, 63 units) on sg13_hv switches, one instance on each ring stage (3 in all), placed by tarcs.sp |
| lshv | VDD12 VDD25 VSS B5 B4 B3 B2 B1 B0 BH5 BH4 BH3 BH2 BH1 BH0 | six static 1.2 V to 2.5 V level shifters |
| cmlbuf | VDD25 VSS IP IN OP ON IB | 1 mA CML buffer; two: ring stage 2 to the divider, ring stage 3 to the driver |
| div2 | VDD25 VSS CKP CKN QP QN IB | master-slave CML divider on npn13G2; toggles to 1.2 x the ring's fastest band; 2.5 mA from IB = 50 uA (first), 1.5 mA from IB = 30 uA (second): one cell, mirror ratio 50 |
| cml2cmos | VDD25 VDD12 VSS IP IN D4 IB | CML at 2.5 V to CMOS at 1.2 V, to 1.3 GHz |
| div48 | VDD12 VSS D4 SEL2 SEL1 SEL0 DIV | CMOS divide by 4, 5, 6, 7, 8 for SEL = 0 .. 4 (N = 4 x that: 16 .. 32 with the two div2), codes above 4 map to 8; TSPC flip-flops, whose storage is dynamic, so D4 must run; to 1.3 GHz at the slow corner |
| drv | VDD25 VSS IP IN PADP PADN IB | CML pad driver, 6 mA into 100 ohm differential with 2 x 50 ohm rppd back-termination, the kit's bondpad on each pad; 300 mVppd (at least 250) |
| dcc | VDD25 VSS PADP PADN OP ON | duty loop: the pads' mean difference integrated by an hv NMOS pair into a PMOS mirror; a second hv pair sinks up to 240 uA from the driver's buffer's loads (OP, ON = BOP, BON); 0.39 mA |

## Sizing and netlist conventions

- Kit devices only: npn13G2, sg13_lv_nmos/pmos, sg13_hv_nmos/pmos, rppd, cap_cmim, bondpad.
  No ideal R, C, L, switch, source or amplifier inside a block, except the wire-load estimates.
- Beside each device, a short comment with the reason for its size.
- Every MOS carries its junction areas: as = ad = W x 0.34u (0.34 um drain extension, the model's
  z1), ps = pd = 2 (W + 0.34u) for one finger; for ng fingers, the shared-diffusion values.
- Every net that leaves a device's neighbourhood carries a wire-load estimate, a plain capacitor
  named Cw_<net>, with the comment `* wire-load estimate: L um of Metal2 at 0.1 fF/um`. These are
  the only ideal elements in a block and stand for wiring, not design.
- Size for the typical corner first (tt, 1.2 V, 2.5 V, 27 C), with the plan's budgets in sight.
