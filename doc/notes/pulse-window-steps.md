# pulse: window steps and short windows

Bench: benches/blocks/det.toml, bench "pulse", tt, schematic.

1. **Serial tapped chain could not make 20 ps steps.** First cut: one chain of 0.5u/1u inverters
   with the mux taps along it. One inverter pair there is about 80 ps (each tap also drives a
   tri-state input), so the steps came out 85/80/80/120 ps against 20/30/35/55 ps, and SEL = 4 gave
   312 ps. Fix: one inverter pair per tap, all from R2, differing only in the length of the second
   PMOS (it sets the rising edge that ends the window): 0.145, 0.145 (with a half-size first stage),
   0.194, 0.264, 0.378 um. Widths now set independently of one another.
2. **Short windows vanished.** With the mux's tri-state output (MB) driving the NAND directly and a
   2u-series NAND loaded by the splitter, a window narrower than about 110 ps at the NAND inputs did
   not reach SMP (SEL 3..7 gave no pulse) and wider ones were stretched non-linearly. Cause: slow
   edges on MB (stacked 1u devices into 11 um of gate) and on WB, with the cross-coupled aligner
   pair acting as a latch on the slow edges. Fix: tri-states 2u/4u, MB buffered by two inverters
   into the NAND (B), NAND 4u/4u, splitter first stages lighter, aligner pair 0.3u/0.6u (1/7 of
   the splitter). The width is now (B - A) + 16 ps, linear, for every code.
3. **SMPB late by 17 ps.** SMPB's driver loads were 1.6x SMP's. Fix: transmission gate 2u/2u and
   xsd 2.5u/5u on the SMPB side, xdp's NMOS 2.5u (SMP's falling edge slowed to meet SMPB's rise).

The branches, multiplexer and aligner pair described above have since been replaced by one
selected pull-down and a splitter without the pair (doc/notes/pulse-device-count.md).
