// Bench wrapper (not product logic): ctrl_integral behind one input vector and one output vector,
// as ngspice's d_cosim wants them. d_cosim maps its first pin to a vector's most significant bit.
//   in  = {preset[19:0], ki[7:0], load, dec, rst_n, clk}      (32 bits, clk is in[0], the last pin)
//   out = {over, under, therm[LOW + 28 : LOW]}                  (31 bits)
// Measured here (doc/notes/cosim-output-width.md): d_cosim under Icarus passes only the low 31
// bits of an output vector (bit 31 set hangs it, higher bits are lost), and a second d_cosim
// instance (Icarus or Verilator) crashes ngspice. So the deck sees a window of 29 of the 63 cells,
// cells LOW .. LOW + 28, around the start code; the bench ties the cells below the window on and
// those above it off, and fails the run if the logic's code ever leaves the window: 'under' is a
// cell below the window turned off, 'over' a cell above it turned on.
`timescale 1ps / 1ps
`ifndef LOW
`define LOW 17
`endif

module ctrl_cosim (
    input  logic [31:0] in,
    output logic [30:0] out
);
    logic [62:0] therm;
    logic [5:0]  code_unused;
    logic [63:0] padded;

    ctrl_integral u_int (
        .clk   (in[0]),
        .rst_n (in[1]),
        .dec   (in[2]),
        .load  (in[3]),
        .ki    (in[11:4]),
        .preset(in[31:12]),
        .therm (therm),
        .code  (code_unused),
        .value ()
    );

    // therm with a 1 below cell 0, so that 'under' reads false when the window starts at cell 0
    assign padded = {therm, 1'b1};
    assign out = {therm[`LOW + 29 > 62 ? 62 : `LOW + 29] & (`LOW + 29 <= 62),
                  ~padded[`LOW],
                  therm[`LOW +: 29]};
endmodule
