// ------------------------------------------------------------------------------------------------
// reset_tb.sv: ctrl outputs known from reset on
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;
    localparam time T_REF  = 10000;
    localparam time T_MID  = 1241;
    localparam time T_LATE = 2361;

    logic        ref_clock = 1'b0, mid = 1'b0, late = 1'b0, div = 1'b0, dec = 1'b0;
    logic        rstn;
    logic        we = 1'b0;
    logic [2:0]  addr = '0;
    logic [7:0]  wdata = '0;
    logic        clocks_on = 1'b0, div_on = 1'b0;

    wire  [7:0]  rdata;
    wire  [5:0]  b;
    wire  [62:0] t;
    wire         rcbyp, pden, lock, lol, calfail;
    wire  [3:0]  trim;
    wire  [2:0]  sel;

    ctrl dut (
        .REF(ref_clock), .MID(mid), .LATE(late), .DIV(div), .DEC(dec), .RSTN(rstn),
        .WE(we), .ADDR(addr), .WDATA(wdata), .RDATA(rdata),
        .B(b), .T(t), .RCBYP(rcbyp), .TRIM(trim), .SEL(sel), .PDEN(pden),
        .LOCK(lock), .LOL(lol), .CALFAIL(calfail)
    );

    wire [91:0] outputs = {rdata, b, t, rcbyp, trim, sel, pden, lock, lol, calfail};

    // clocks
    always begin
        #(T_REF / 2);
        if (clocks_on) ref_clock = ~ref_clock;
    end
    always @(ref_clock) begin
        mid  <= #(T_MID)  ref_clock;
        late <= #(T_LATE) ref_clock;
    end
    always begin
        #(3210);
        if (div_on) div = ~div;
    end

    // decisions and bus activity from a fixed seed
    integer seed = 1;
    always @(posedge ref_clock) begin
        dec   <= #(900) $random(seed);
        addr  <= #(1000) $random(seed);
        we    <= #(1000) 1'b0;
    end

    // sampling after reset is first asserted
    integer unknown = 0, samples = 0;
    logic   watching = 1'b0;
    always #(250) if (watching) begin
        samples = samples + 1;
        if ($isunknown(outputs)) begin
            if (unknown < 10) $display("unknown output at %0t ps: %b", $time, outputs);
            unknown = unknown + 1;
        end
    end

    initial begin
        rstn = 1'b0;
        #(1);
        watching = 1'b1;

        // reset alone, no clocks
        #(50000);
        clocks_on = 1'b1;
        #(100000);
        rstn = 1'b1;

        // running with DIV silent, then toggling
        #(2000000);
        div_on = 1'b1;
        #(3000000);

        // a SEL write, then reset mid-run
        @(posedge ref_clock);
        we <= #(1000) 1'b1; addr <= #(1000) 3'd0; wdata <= #(1000) 8'd7;
        @(posedge ref_clock);
        #(2000000);
        rstn = 1'b0;
        #(30000);
        rstn = 1'b1;
        #(2000000);

        // clocks stopped and back
        clocks_on = 1'b0;
        #(2000000);
        clocks_on = 1'b1;
        #(1000000);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
