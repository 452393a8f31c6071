// Tarcs ctrl: the integral path, the first module of ctrl (the sequencer comes later).
//
// A 20-bit accumulator steps by +/-KI on each comparator decision (DEC, the sign of the sampled
// phase error, sampled at REF's rising edge: DEC arrives after REF and holds until the next strobe).
// Its top 6 bits pick the integral DAC code; its 14 low bits feed a first-order sigma-delta
// modulator at the reference rate, which adds one DAC cell in the share of cycles that the fraction
// gives. The code is decoded to the 63 thermometer cells of idac, and every output is a flop.
// PRESET is the start code found by calibration. While RST_N is low the accumulator, the code and
// the cells hold it (an asynchronous load: the DAC starts at the start code from power-up, with no
// clock); LOAD (synchronous, active high) loads it again on a clock edge, for the sequencer.
// In simulation the asynchronous load happens on RST_N's falling edge: PRESET must be steady then.
`timescale 1ps / 1ps

module ctrl_integral #(
    parameter int ACC_W = 20,           // accumulator width (D4)
    parameter int DAC_W = 6,            // its top bits: the DAC code
    parameter int KI_W  = 8             // integral step width
) (
    input  logic                   clk,     // REF
    input  logic                   rst_n,   // asynchronous preset, active low
    input  logic                   dec,     // comparator decision: 1 = ring late, speed up
    input  logic                   load,    // preset the accumulator on the next clock
    input  logic [ACC_W-1:0]       preset,  // start code
    input  logic [KI_W-1:0]        ki,      // step per decision (the gear)
    output logic [(1<<DAC_W)-2:0]  therm,   // 63 thermometer cells, cell 0 first to turn on
    output logic [DAC_W-1:0]       code,    // the DAC code after the modulator, for observation
    output logic [ACC_W-1:0]       value    // the accumulator, for the sequencer
);
    localparam int FRAC_W = ACC_W - DAC_W;
    localparam logic [ACC_W-1:0] ACC_MAX = {ACC_W{1'b1}};
    localparam int CELLS = (1 << DAC_W) - 1;

    logic [ACC_W-1:0]  acc;
    assign value = acc;
    logic [FRAC_W-1:0] sd;      // the modulator's state: the fraction's running remainder

    // Saturating step: the accumulator stays on its rail rather than wrapping to the other end.
    logic [ACC_W:0] up, down;
    assign up   = {1'b0, acc} + {{(ACC_W+1-KI_W){1'b0}}, ki};
    assign down = {1'b0, acc} - {{(ACC_W+1-KI_W){1'b0}}, ki};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc <= preset;
        end else if (load) begin
            acc <= preset;
        end else if (dec) begin
            acc <= up[ACC_W] ? ACC_MAX : up[ACC_W-1:0];
        end else begin
            acc <= down[ACC_W] ? '0 : down[ACC_W-1:0];
        end
    end

    // First-order sigma-delta on the fraction: the carry of the remainder's sum adds one cell.
    logic [FRAC_W:0] sd_sum;
    assign sd_sum = {1'b0, sd} + {1'b0, acc[FRAC_W-1:0]};

    logic [DAC_W:0] next_code;
    assign next_code = {1'b0, acc[ACC_W-1:FRAC_W]} + {{DAC_W{1'b0}}, sd_sum[FRAC_W]};

    logic [DAC_W-1:0] code_sat;
    assign code_sat = next_code[DAC_W] ? {DAC_W{1'b1}} : next_code[DAC_W-1:0];

    // The thermometer decodes of the next code and of the preset: cell i is on when the code exceeds
    // i. Written as one shift of a vector.
    logic [CELLS-1:0] therm_next, therm_preset;
    assign therm_next   = ~({CELLS{1'b1}} << code_sat);
    assign therm_preset = ~({CELLS{1'b1}} << preset[ACC_W-1:FRAC_W]);

    // Code and cells are registered together, so every output is a flop and a preset reaches the
    // DAC on the clock that loads it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sd    <= '0;
            code  <= preset[ACC_W-1:FRAC_W];
            therm <= therm_preset;
        end else if (load) begin
            sd    <= '0;
            code  <= preset[ACC_W-1:FRAC_W];
            therm <= therm_preset;
        end else begin
            sd    <= sd_sum[FRAC_W-1:0];
            code  <= code_sat;
            therm <= therm_next;
        end
    end
endmodule
