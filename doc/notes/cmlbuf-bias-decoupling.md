# 2.5 V CML blocks: decoupling of the bias nodes that PSP mirrors drive

What failed: the divider branch alone at ss_hot (a sine through 200 ohm into cmlbuf and two div2,
1.5 to 3.4 GHz, 11 to 20 ps) stopped with 'timestep too small' in 6 of 42 runs, in 0 of 42 with
1 pF on the hv PMOS mirrors' output node, and in 9 of 42 after a 0.2% change of those mirrors'
width. In cmlbuf that node (nd) carries only the devices' own capacitance. It is the collector of
the npn diode and the base of the beta helper, whose emitter drives the tail base nb (340 fF). An
AC current into nd at ss_hot (cmlbuf alone, IB 50 uA ideal, input balanced, schematic, 2026-12-21)
peaked 5 dB at 0.63 GHz on nb, so the helper loop was lightly damped. The ring's two tail
references have the same loop (NVF, NVL into VBF, VBL), which peaked 9.9 and 17.6 dB
(doc/notes/ring-cross-coupled-vbc.md).

Fix: cap_cmim from each such node to the rail its voltage is referred to (VSS for an npn diode or
an NMOS diode).

| block | node | cap | reason for its size | devices, before and after |
|---|---|---|---|---|
| cmlbuf | nd | 1 pF | the 1 pF that cleared the divider branch; nb's response flat | 13, 14 |
| div2 | nb | 1 pF (was 340 fF) | now the mirror's output node itself, and the AC return of the clock bias resistors | 33, 27 (new latch) |
| cml2cmos | nbn | 1 pF | the follower sinks' drains swing with the clock and kick nbn through Cgd | 24, 25 |
| ring | NVF, NVL | 0.5 pF each | peaking 0.5 and 0.8 dB; 1 pF would put a 36 MHz pole in the tuning path | 73, 75 |
| drv | BT | 0.6 pF (unchanged) | already decoupled: BT is the PMOS mirror's output and the tails' base line | 13, 13 |

Each cap_cmim instance is one device and one internal node more (the kit's series resistor), and no
PSP device. div2 lost its helper, followers and tails (doc/notes/div2-latch-vbc.md), so the blocks
together carry 154 devices in place of 156 (each counted once), with 7 npn fewer and the same 40 PSP devices.

The same scratch deck (a sine through 200 ohm into cmlbuf, div2, div2 and cml2cmos, ideal IB sinks
of 50, 50, 30 and 50 uA, 10 ns at ss_hot, six frequencies from 1.5 to 3.4 GHz, schematic,
2026-12-21) gives the stop counts below, before the changes and after them (with the new div2).

| steps | before | after |
|---|---|---|
| 11, 12.5, 14, 15.5, 17, 18.5, 20 ps | 39 of 42 | 35 of 42 |
| 5, 6, 7, 8 ps | 3 of 24 (the first div2's hold pairs, at 7 and 8 ps) | 0 of 24 |

At the long steps the deck stops in both forms, most often in cmlbuf's npn diode xqd (24 and 22
of the stops), so the decoupling alone does not clear it there, and these counts are not the
review's 6 of 42: its deck had no cml2cmos. The benches run at 5 to 7 ps. With the bias block in
place of the ideal sinks the same deck stopped 42 of 42 (before) and 34 of 42 (after) at the long
steps, most of them in the bias block's Vbe / R unit (xbias.xqv).
