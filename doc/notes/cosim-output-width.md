# d_cosim under Icarus passes only 31 bits of an output vector

What failed: the first loop deck ran ctrl_integral in d_cosim (Icarus, simulation="ivlng") with one
output vector of 69 bits (the 63 thermometer cells and the 6-bit code). ngspice hung at the first
time point. With 63 outputs it still hung as soon as the preset code (33) reached the cells. With 64
outputs and bit 31 held at 0 it ran, but the behavioural loop slipped 22 degrees a reference cycle:
the ring ran 6 MHz slow, one cell short, because cell 31 (on bit 32 of the vector) never arrived.

Cause, measured with pass-through modules on this machine (ngspice 45, Icarus 13):
- 32 inputs with 64 outputs run; 8 inputs with 69 outputs hang at the start;
- an output vector holding 63'h80000000 (bit 31 alone set) hangs; 63'h40000000 runs; 31 low bits
  set run, 32 hang; bits above 31 are lost. ivlng handles one 32-bit word of an output vector and
  treats its bit 31 as a sign.
- d_cosim maps its first pin to a vector's most significant bit.

Fix: the deck runs three copies of the logic (benches/cosim/ctrl_cosim.sv built with PART = 0, 1,
2), each bringing out 21 of the 63 cells on bits 0 to 20; all three get the same input vector and
hold the same state. The 6-bit code is not brought out (the loop bench counts the cells). The decks
list pins from the top bit down. The product logic (rtl/ctrl_integral.sv) is unchanged by this.
