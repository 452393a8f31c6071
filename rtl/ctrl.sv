// ------------------------------------------------------------------------------------------------
// ctrl.sv: Tarcs sequencer, lock watch and register block
// ------------------------------------------------------------------------------------------------
`timescale 1ps / 1ps

module ctrl (
    input  logic        REF,
    input  logic        MID,
    input  logic        LATE,
    input  logic        DIV,
    input  logic        DEC,
    input  logic        RSTN,

    input  logic        WE,
    input  logic [2:0]  ADDR,
    input  logic [7:0]  WDATA,
    output logic [7:0]  RDATA,

    output logic [5:0]  B,
    output logic [62:0] T,
    output logic        RCBYP,
    output logic [3:0]  TRIM,
    output logic [2:0]  SEL,
    output logic        PDEN,
    output logic        LOCK,
    output logic        LOL,
    output logic        CALFAIL
);
    // ============================================================================================
    // constants
    // ============================================================================================
    localparam int ACC_W = 20;
    localparam logic [ACC_W-1:0] ACC_MAX = {ACC_W{1'b1}};
    localparam logic [ACC_W-1:0] MID_VALUE  = 20'd32 << 14;
    localparam logic [ACC_W-1:0] LOW_VALUE  = 20'd8 << 14;
    localparam logic [ACC_W-1:0] HIGH_VALUE = 20'd56 << 14;

    localparam logic [5:0]  MID_BAND    = 6'd32;
    localparam logic [9:0]  TARGET      = 10'd64;
    localparam logic [9:0]  PLAUS_LOW   = 10'd16;
    localparam logic [9:0]  START_LOW   = 10'd4;
    localparam logic [9:0]  START_HIGH  = 10'd64;
    localparam logic [9:0]  SETTLE      = 10'd6;
    localparam logic [9:0]  WINDOW_S    = 10'd16;
    localparam logic [9:0]  WINDOW_A    = 10'd64;
    localparam logic [9:0]  WINDOW_B    = 10'd128;
    localparam logic [9:0]  D_MIN       = 10'd3;

    localparam int          E_SAT       = 4;
    localparam int          KF          = 8192;
    localparam int          KPF         = 262144;
    localparam logic [9:0]  FLL_MIN     = 10'd192;
    localparam logic [7:0]  FLL_HOLD    = 8'd128;
    localparam logic [5:0]  CHECK_HIGH  = 6'd42;
    localparam logic [5:0]  CHECK_LOW   = 6'd22;

    localparam logic [7:0]  GEAR_DECISIONS = 8'd16;
    localparam logic [3:0]  GEAR_CHANGES   = 4'd4;
    localparam logic [3:0]  PLL_RUN        = 4'd8;
    localparam logic [7:0]  PLL_HOLD       = 8'd128;

    localparam logic [8:0]  RC_LATEST   = 9'd24;
    localparam logic [8:0]  HOLD        = 9'd96;
    localparam logic [5:0]  KI_SETTLE   = 6'd14;
    localparam logic [8:0]  SETTLE_MAX  = 9'd160;
    localparam logic [8:0]  LOCK_COUNT  = 9'd256;
    localparam logic [2:0]  OUT_COUNT   = 3'd4;
    localparam logic [6:0]  RAIL_LOCK   = 7'd64;
    localparam logic [6:0]  RAIL_ACQ    = 7'd16;
    localparam logic [9:0]  C_TIMEOUT   = 10'd800;
    localparam logic [1:0]  BAND_STEPS  = 2'd2;
    localparam logic [1:0]  PASSES      = 2'd3;
    localparam logic [6:0]  SILENT      = 7'd64;

    typedef enum logic [3:0] {
        S_START    = 4'd0,
        S_BAND     = 4'd1,
        S_RECOUNT  = 4'd2,
        S_GAIN     = 4'd3,
        S_FLL      = 4'd4,
        S_PLL      = 4'd5,
        S_HANDOVER = 4'd6,
        S_WATCH    = 4'd7,
        S_LOCKED   = 4'd8,
        S_FAIL     = 4'd9
    } state_t;

    // ============================================================================================
    // reset synchronisers
    // ============================================================================================
    logic rst_ref_meta, rst_ref_n;
    always_ff @(posedge REF or negedge RSTN) begin
        if (!RSTN) {rst_ref_n, rst_ref_meta} <= 2'b00;
        else       {rst_ref_n, rst_ref_meta} <= {rst_ref_meta, 1'b1};
    end

    logic rst_div_meta, rst_div_n;
    always_ff @(posedge DIV or negedge RSTN) begin
        if (!RSTN) {rst_div_n, rst_div_meta} <= 2'b00;
        else       {rst_div_n, rst_div_meta} <= {rst_div_meta, 1'b1};
    end

    // ============================================================================================
    // DIV domain: Gray counter and reference watchdog
    // ============================================================================================
    logic [9:0] div_binary, div_gray;
    logic [9:0] div_next;
    assign div_next = div_binary + 10'd1;

    always_ff @(posedge DIV or negedge rst_div_n) begin
        if (!rst_div_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end
    end

    // One counter is cleared while REF is high, the other while it is low, so either reaches 4
    // only after REF has held one level for 4 DIV cycles. REF is an asynchronous clear here: its
    // release against DIV can cost one count, which moves the trip by one DIV cycle at most.
    logic clear_while_high, clear_while_low, clear_lost;
    logic [2:0] idle_low, idle_high;
    logic ref_lost, lost_sticky, ref_ack;

    assign clear_while_high = REF | ~rst_div_n;
    assign clear_while_low  = ~REF | ~rst_div_n;
    assign clear_lost       = ref_ack | ~rst_div_n;

    always_ff @(posedge DIV or posedge clear_while_high) begin
        if (clear_while_high)  idle_low <= '0;
        else if (!idle_low[2]) idle_low <= idle_low + 3'd1;
    end

    always_ff @(posedge DIV or posedge clear_while_low) begin
        if (clear_while_low)    idle_high <= '0;
        else if (!idle_high[2]) idle_high <= idle_high + 3'd1;
    end

    // The watchdog arms once both REF levels have been seen since reset, so both counters have
    // been cleared by a real REF edge before either can flag.
    logic       ref_meta, ref_sync, ref_last;
    logic [1:0] ref_changes;
    always_ff @(posedge DIV or negedge rst_div_n) begin
        if (!rst_div_n) begin
            {ref_last, ref_sync, ref_meta} <= '0;
            ref_changes                    <= '0;
        end else begin
            {ref_last, ref_sync, ref_meta} <= {ref_sync, ref_meta, REF};
            if (ref_sync != ref_last && ref_changes != 2'd3) ref_changes <= ref_changes + 2'd1;
        end
    end

    assign ref_lost = (ref_changes == 2'd3) & (idle_low[2] | idle_high[2]);

    always_ff @(posedge DIV or posedge clear_lost) begin
        if (clear_lost)    lost_sticky <= 1'b0;
        else if (ref_lost) lost_sticky <= 1'b1;
    end

    // ============================================================================================
    // DIV samplers: matched flops on the REF, MID and LATE pins
    // ============================================================================================
    logic div_at_ref, div_at_mid, div_at_late;

    always_ff @(posedge REF or negedge RSTN)
        if (!RSTN) div_at_ref <= 1'b0; else div_at_ref <= DIV;

    always_ff @(posedge MID or negedge RSTN)
        if (!RSTN) div_at_mid <= 1'b0; else div_at_mid <= DIV;

    always_ff @(posedge LATE or negedge RSTN)
        if (!RSTN) div_at_late <= 1'b0; else div_at_late <= DIV;

    // ============================================================================================
    // synchronisers into REF
    // ============================================================================================
    logic [9:0] gray_meta, gray_sync;
    // The sampling flops are the first stage of their synchronisers: MID and LATE are fixed delays
    // of REF, so each sample has at least 7.6 ns to resolve before REF takes it.
    logic [2:0] sample_sync;                   // {late, mid, ref}
    logic       lost_meta, lost_sync;

    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            sample_sync <= '0;
            lost_meta   <= 1'b0;
            lost_sync   <= 1'b0;
        end else begin
            gray_meta   <= div_gray;
            gray_sync   <= gray_meta;
            sample_sync <= {div_at_late, div_at_mid, div_at_ref};
            lost_meta   <= lost_sticky;
            lost_sync   <= lost_meta;
        end
    end

    logic early, in_window;
    assign early  = sample_sync[1];
    assign in_window = ~sample_sync[0] & sample_sync[2];

    // Gray to binary
    logic [9:0] count_now;
    for (genvar i = 0; i < 10; i++) begin : g_binary
        assign count_now[i] = ^gray_sync[9:i];
    end

    logic [9:0] count_last, edges;
    assign edges = count_now - count_last;

    // ============================================================================================
    // integral path
    // ============================================================================================
    logic              int_dec;
    logic [ACC_W-1:0]  int_ki;
    logic [5:0]        code;
    logic [ACC_W-1:0]  acc;

    ctrl_integral #(.ACC_W(ACC_W), .DAC_W(6), .KI_W(ACC_W)) u_integral (
        .clk    (REF),
        .rst_n  (rst_ref_n),
        .dec    (int_dec),
        .load   (1'b0),
        .preset (MID_VALUE),
        .ki     (int_ki),
        .therm  (T),
        .code   (code),
        .value  (acc)
    );

    // ============================================================================================
    // sequencer state
    // ============================================================================================
    state_t            state;
    logic [5:0]        band, band_kept;
    logic [2:0]        bit_index;
    logic              phase;                  // second band of RECOUNT, second code of GAIN
    logic [9:0]        timer;                  // cycles in a window or a state
    logic [9:0]        window_start, window_count, first_count;
    logic [1:0]        plausible;
    logic [ACC_W-1:0]  word;                   // frequency word F
    logic signed [3:0] error, error_ref;       // counter error, REF less DIV edges
    logic [7:0]        hold;
    logic [9:0]        c_timer;
    logic [1:0]        gear;
    logic [7:0]        gear_decisions;
    logic [3:0]        gear_changes, run;
    logic [ACC_W+6:0]  target_sum;             // PLL targets of the 128 exit decisions
    logic              sign_last, dec_last, block_changed;
    logic [8:0]        decisions;
    logic [5:0]        ki_settle;
    logic              lock_gear;
    logic [8:0]        lock_run;
    logic [2:0]        out_run;
    logic [6:0]        rail_run, silent_run;
    logic [1:0]        band_steps, passes;
    logic              band_checked;
    logic              lock_q, lol_q, pden_q, rcbyp_q, calfail_q;
    logic [3:0]        trim_q;
    logic [2:0]        sel_q;

    // ============================================================================================
    // arithmetic
    // ============================================================================================
    function automatic logic [ACC_W-1:0] clamp(input logic signed [23:0] value);
        if (value < 0)                              return '0;
        else if (value > $signed({4'b0, ACC_MAX}))  return ACC_MAX;
        else                                        return value[ACC_W-1:0];
    endfunction

    // TRIM = 7 - round(ln(d / 10.9) / ln 1.1): d = 11 gives beta 0.185 at TRIM 7
    function automatic logic [3:0] trim_of(input logic [9:0] d);
        if      (d >= 10'd21) return 4'd0;
        else if (d >= 10'd19) return 4'd1;
        else if (d >= 10'd17) return 4'd2;
        else if (d >= 10'd16) return 4'd3;
        else if (d >= 10'd14) return 4'd4;
        else if (d >= 10'd13) return 4'd5;
        else if (d >= 10'd12) return 4'd6;
        else if (d >= 10'd11) return 4'd7;
        else if (d >= 10'd10) return 4'd8;
        else if (d >= 10'd9)  return 4'd9;
        else if (d >= 10'd8)  return 4'd10;
        else if (d >= 10'd7)  return 4'd12;
        else if (d >= 10'd6)  return 4'd13;
        else                  return 4'd15;
    endfunction

    // PLL gears: half the proportional step, and the integral step
    function automatic logic [ACC_W-1:0] kp_half(input logic [1:0] g);
        case (g)
            2'd0:    return 20'd131072;
            2'd1:    return 20'd65536;
            default: return 20'd32768;
        endcase
    endfunction

    function automatic logic [ACC_W-1:0] ki_gear(input logic [1:0] g);
        case (g)
            2'd0:    return 20'd4096;
            2'd1:    return 20'd1024;
            default: return 20'd256;
        endcase
    endfunction

    logic [5:0] ki_lock;
    assign ki_lock = (trim_q >= 4'd15) ? 6'd2 : 6'd1;

    // counter error update, saturating
    logic signed [7:0] error_sum;
    logic signed [3:0] error_next;
    assign error_sum  = 8'(error) + 8'sd1 - $signed({1'b0, edges[6:0]});
    assign error_next = (error_sum > E_SAT)  ? 4'(E_SAT)  :
                        (error_sum < -E_SAT) ? 4'(-E_SAT) : error_sum[3:0];

    logic [3:0] error_abs;
    assign error_abs = error[3] ? 4'(-error) : error;

    logic signed [4:0] drift;
    assign drift = 5'(error) - 5'(error_ref);

    logic [ACC_W-1:0] fll_target, fll_word_next, pll_target, pll_word_next;
    assign fll_target    = clamp(24'(signed'({1'b0, word})) + 24'(KPF) * 24'(error));
    assign fll_word_next = clamp(24'(signed'({1'b0, word})) + 24'(KF) * 24'(error));
    assign pll_target    = early ? clamp(24'(signed'({1'b0, word})) - 24'(signed'({1'b0, kp_half(gear)})))
                                 : clamp(24'(signed'({1'b0, word})) + 24'(signed'({1'b0, kp_half(gear)})));
    assign pll_word_next = early ? clamp(24'(signed'({1'b0, word})) - 24'(signed'({1'b0, ki_gear(gear)})))
                                 : clamp(24'(signed'({1'b0, word})) + 24'(signed'({1'b0, ki_gear(gear)})));

    logic [5:0] word_code;
    logic       word_top;
    assign word_code = word[19:14];
    assign word_top  = word[19];

    logic [6:0] word_round;
    assign word_round = {1'b0, word_code} + {6'd0, word[13]};

    logic word_at_rail, code_at_rail;
    assign word_at_rail = (word_code == 6'd0) || (word_code == 6'd63);
    assign code_at_rail = (code == 6'd0) || (code == 6'd63);

    // window of the measuring states
    logic [9:0] window_length;
    assign window_length = (state == S_GAIN)  ? WINDOW_B :
                           (state == S_START) ? WINDOW_S : WINDOW_A;

    logic window_done;
    assign window_done = (timer == SETTLE + window_length);

    logic [9:0] window_result;
    assign window_result = count_now - window_start;

    // ============================================================================================
    // decisions
    // ============================================================================================
    logic [5:0]  kept;
    logic [9:0]  miss_first, miss_second;
    logic [10:0] difference;
    assign kept        = (window_result > TARGET) ? (band_kept | (6'd1 << bit_index)) : band_kept;
    assign miss_first  = (first_count >= TARGET) ? first_count - TARGET : TARGET - first_count;
    assign miss_second = (window_result >= TARGET) ? window_result - TARGET : TARGET - window_result;
    assign difference  = {1'b0, window_result} - {1'b0, first_count};

    // FLL exit and band steps in FLL and PLL
    logic              fll_done, step, fail, to_pll;
    logic signed [1:0] direction;               // +1 slower band, -1 faster
    // FLL_MIN lets F resolve the band check. A run after the check only has to reach the PLL's
    // pull-in.
    assign fll_done  = (state == S_FLL) && (band_checked || timer >= FLL_MIN) && (hold == FLL_HOLD);

    always_comb begin
        step      = 1'b0;
        to_pll    = 1'b0;
        direction = 2'sd0;
        if (fll_done) begin
            if (!band_checked && word_code > CHECK_HIGH) begin
                step      = 1'b1;
                direction = -2'sd1;
            end else if (!band_checked && word_code < CHECK_LOW) begin
                step      = 1'b1;
                direction = 2'sd1;
            end else begin
                to_pll = 1'b1;
            end
        end
        if (rail_run == RAIL_ACQ) begin
            step      = 1'b1;
            direction = word_top ? -2'sd1 : 2'sd1;
        end
        fail = (c_timer == C_TIMEOUT) ||
               (step && (band_steps == BAND_STEPS || (direction < 0 && band == 6'd0) ||
                         (direction > 0 && band == 6'd63)));
    end

    // lock watch
    logic       good, lost, at_rail;
    logic [6:0] next_band;
    assign good      = in_window && (error == error_ref) && !code_at_rail;
    assign at_rail   = (rail_run == RAIL_LOCK);
    assign lost      = (out_run == OUT_COUNT) || (drift >= 5'sd2) || (drift <= -5'sd2) || at_rail;
    assign next_band = code[5] ? {1'b0, band} - 7'd1 : {1'b0, band} + 7'd1;

    // ============================================================================================
    // accumulator drive
    // ============================================================================================
    logic [ACC_W-1:0] target;
    logic             tracking;
    always_comb begin
        tracking = 1'b1;
        case (state)
            S_GAIN:     target = phase ? HIGH_VALUE : LOW_VALUE;
            S_FLL:      target = fll_target;
            S_PLL:      target = pll_target;
            S_HANDOVER: begin
                target   = word;
                tracking = (decisions < HOLD);
            end
            S_WATCH,
            S_LOCKED: begin
                target   = word;
                tracking = 1'b0;
            end
            default:    target = MID_VALUE;
        endcase
    end

    logic [5:0] ki_step;
    assign ki_step = lock_gear ? ki_lock : ki_settle;

    always_comb begin
        if (tracking) begin
            int_dec = (target >= acc);
            int_ki  = (target >= acc) ? target - acc : acc - target;
        end else begin
            int_dec = DEC;
            int_ki  = {{(ACC_W-6){1'b0}}, ki_step};
        end
    end

    // ============================================================================================
    // bus
    // ============================================================================================
    logic sel_write, calfail_clear;
    assign sel_write     = WE && (ADDR == 3'd0);
    assign calfail_clear = WE && (ADDR == 3'd1) && WDATA[2];

    // ============================================================================================
    // sequencer
    // ============================================================================================
    // The flag is cleared a cycle after LOCK's flop has fallen, so LOCK can't rise in between.
    logic lost_seen, ref_ack_q;
    assign ref_ack = ref_ack_q;

    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state          <= S_START;
            band           <= MID_BAND;
            band_kept      <= '0;
            bit_index      <= 3'd5;
            phase          <= 1'b0;
            timer          <= '0;
            window_start   <= '0;
            window_count   <= '0;
            first_count    <= '0;
            plausible      <= '0;
            word           <= MID_VALUE;
            error          <= '0;
            error_ref      <= '0;
            hold           <= '0;
            c_timer        <= '0;
            gear           <= '0;
            gear_decisions <= '0;
            gear_changes   <= '0;
            run            <= '0;
            target_sum     <= '0;
            sign_last      <= 1'b0;
            block_changed  <= 1'b0;
            dec_last       <= 1'b0;
            decisions      <= '0;
            ki_settle      <= KI_SETTLE;
            lock_gear      <= 1'b0;
            lock_run       <= '0;
            out_run        <= '0;
            rail_run       <= '0;
            silent_run     <= '0;
            band_steps     <= '0;
            passes         <= '0;
            band_checked   <= 1'b0;
            lock_q         <= 1'b0;
            lol_q          <= 1'b0;
            pden_q         <= 1'b0;
            rcbyp_q        <= 1'b1;
            calfail_q      <= 1'b0;
            trim_q         <= 4'd7;
            sel_q          <= 3'd4;
            count_last     <= '0;
            lost_seen      <= 1'b0;
            ref_ack_q      <= 1'b0;
            B              <= MID_BAND;
        end else begin
            count_last <= count_now;
            dec_last   <= DEC;
            lost_seen  <= lost_sync;
            ref_ack_q  <= lost_seen;
            silent_run <= (edges != 0) ? '0 : (silent_run == SILENT ? SILENT : silent_run + 7'd1);
            timer      <= timer + 10'd1;

            if (calfail_clear) calfail_q <= 1'b0;

            // restarts: SEL write, reference back, DIV silent
            if (sel_write || lost_sync) begin
                if (sel_write) begin
                    sel_q <= (WDATA[2:0] > 3'd4) ? 3'd4 : WDATA[2:0];
                    lol_q <= 1'b0;
                end else begin
                    lol_q <= 1'b1;
                end
                lock_q       <= 1'b0;
                pden_q       <= 1'b0;
                rcbyp_q      <= 1'b1;
                passes       <= '0;
                if (state != S_START) state <= S_BAND;
                band_kept    <= '0;
                bit_index    <= 3'd5;
                B            <= 6'd32;
                band_steps   <= '0;
                band_checked <= 1'b0;
                word         <= MID_VALUE;
                timer        <= '0;
            end else if (silent_run == SILENT && state != S_START && state != S_FAIL) begin
                if (lock_q) lol_q <= 1'b1;
                lock_q       <= 1'b0;
                pden_q       <= 1'b0;
                rcbyp_q      <= 1'b1;
                state        <= S_START;
                B            <= MID_BAND;
                plausible    <= '0;
                word         <= MID_VALUE;
                timer        <= '0;
            end else begin
                case (state)
                    // ----------------------------------------------------------------------------
                    S_START: begin
                        B <= MID_BAND;
                        if (timer == SETTLE) window_start <= count_now;
                        if (window_done) begin
                            window_count <= window_result;
                            timer        <= '0;
                            if (window_result >= START_LOW && window_result <= START_HIGH) begin
                                if (plausible == 2'd1) begin
                                    state     <= S_BAND;
                                    band_kept <= '0;
                                    bit_index <= 3'd5;
                                    B         <= 6'd32;
                                    passes    <= '0;
                                end
                                plausible <= plausible + 2'd1;
                            end else begin
                                plausible <= '0;
                            end
                        end
                    end

                    // ----------------------------------------------------------------------------
                    S_BAND: begin
                        if (timer == SETTLE) window_start <= count_now;
                        if (window_done && window_result < PLAUS_LOW) begin
                            window_count <= window_result;
                            timer        <= '0;
                            state        <= S_START;
                            B            <= MID_BAND;
                            plausible    <= '0;
                        end else if (window_done) begin
                            window_count <= window_result;
                            timer        <= '0;
                            band_kept    <= kept;
                            if (bit_index == 3'd0) begin
                                state <= S_RECOUNT;
                                phase <= 1'b0;
                                band  <= kept;
                                B     <= kept;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                B         <= kept | (6'd1 << (bit_index - 3'd1));
                            end
                        end
                    end

                    // ----------------------------------------------------------------------------
                    S_RECOUNT: begin
                        if (timer == SETTLE) window_start <= count_now;
                        if (window_done) begin
                            window_count <= window_result;
                            timer        <= '0;
                            if (!phase) begin
                                first_count <= window_result;
                                phase       <= 1'b1;
                                B           <= (band == 6'd63) ? 6'd62 : band + 6'd1;
                            end else begin
                                if (miss_second < miss_first) band <= B;
                                else                          B    <= band;
                                state <= S_GAIN;
                                phase <= 1'b0;
                            end
                        end
                    end

                    // ----------------------------------------------------------------------------
                    S_GAIN: begin
                        if (timer == SETTLE) window_start <= count_now;
                        if (window_done) begin
                            window_count <= window_result;
                            timer        <= '0;
                            if (!phase) begin
                                first_count <= window_result;
                                phase       <= 1'b1;
                            end else begin
                                phase <= 1'b0;
                                if (difference[10] || difference[9:0] < D_MIN) begin
                                    // failed pass: no usable gain
                                    if (passes == PASSES - 2'd1) begin
                                        state     <= S_FAIL;
                                        calfail_q <= 1'b1;
                                        B         <= MID_BAND;
                                    end else begin
                                        passes    <= passes + 2'd1;
                                        state     <= S_BAND;
                                        band_kept <= '0;
                                        bit_index <= 3'd5;
                                        B         <= 6'd32;
                                    end
                                end else begin
                                    trim_q       <= trim_of(difference[9:0]);
                                    state        <= S_FLL;
                                    word         <= MID_VALUE;
                                    error        <= '0;
                                    hold         <= '0;
                                    c_timer      <= '0;
                                    band_steps   <= '0;
                                    band_checked <= 1'b0;
                                    rail_run     <= '0;
                                end
                            end
                        end
                    end

                    // ----------------------------------------------------------------------------
                    S_FLL, S_PLL: begin
                        error    <= error_next;
                        c_timer  <= c_timer + 10'd1;
                        rail_run <= word_at_rail ? rail_run + 7'd1 : '0;

                        if (state == S_FLL) begin
                            word <= fll_word_next;
                            hold <= (error_abs <= 4'd1) ? ((hold == FLL_HOLD) ? hold : hold + 8'd1) : '0;
                            if (fll_done) begin
                                word         <= word;
                                band_checked <= 1'b1;
                            end
                        end else begin
                            word           <= pll_word_next;
                            gear_decisions <= gear_decisions + 8'd1;
                            sign_last      <= early;
                            if (early != sign_last) gear_changes <= gear_changes + 4'd1;
                            if (gear != 2'd2) begin
                                if (gear_decisions >= GEAR_DECISIONS && gear_changes >= GEAR_CHANGES) begin
                                    gear           <= gear + 2'd1;
                                    gear_decisions <= '0;
                                    gear_changes   <= '0;
                                end
                                hold       <= '0;
                                target_sum <= '0;
                            end else begin
                                // blocks of 8 decisions, each holding a sign change
                                run        <= (run == PLL_RUN - 4'd1) ? '0 : run + 4'd1;
                                target_sum <= target_sum + (ACC_W+7)'(pll_target);
                                if (early != sign_last) block_changed <= 1'b1;
                                if (run == PLL_RUN - 4'd1) begin
                                    block_changed <= 1'b0;
                                    if (block_changed || early != sign_last) begin
                                        hold <= hold + 8'd8;
                                    end else begin
                                        hold       <= '0;
                                        target_sum <= '0;
                                    end
                                end

                                // Hand over the mean of the exit blocks' targets, not F. F alone
                                // can sit part of a code off while the signs still change in
                                // every block.
                                if (hold == PLL_HOLD) begin
                                    word      <= target_sum[ACC_W+6:7];
                                    state     <= S_HANDOVER;
                                    pden_q    <= 1'b1;
                                    error_ref <= error_next;
                                    decisions <= '0;
                                    ki_settle <= KI_SETTLE;
                                    lock_gear <= 1'b0;
                                    lock_run  <= '0;
                                    out_run   <= '0;
                                    rail_run  <= '0;
                                    timer     <= '0;
                                end
                            end
                        end

                        if (fail) begin
                            if (passes == PASSES - 2'd1) begin
                                state     <= S_FAIL;
                                calfail_q <= 1'b1;
                                B         <= MID_BAND;
                                word      <= MID_VALUE;
                            end else begin
                                passes    <= passes + 2'd1;
                                state     <= S_BAND;
                                band_kept <= '0;
                                bit_index <= 3'd5;
                                B         <= 6'd32;
                                word      <= MID_VALUE;
                                timer     <= '0;
                            end
                        end else if (step) begin
                            band       <= band + 6'(direction);
                            B          <= band + 6'(direction);
                            band_steps <= band_steps + 2'd1;
                            state      <= S_FLL;
                            word       <= MID_VALUE;
                            error      <= '0;
                            hold       <= '0;
                            c_timer    <= '0;
                            rail_run   <= '0;
                            timer      <= '0;
                        end else if (to_pll) begin
                            state          <= S_PLL;
                            gear           <= '0;
                            gear_decisions <= '0;
                            gear_changes   <= '0;
                            run            <= '0;
                            hold           <= '0;
                            block_changed  <= 1'b0;
                            sign_last      <= early;
                        end
                    end

                    // ----------------------------------------------------------------------------
                    S_HANDOVER, S_WATCH, S_LOCKED: begin
                        error     <= error_next;
                        decisions <= (decisions == 9'h1ff) ? decisions : decisions + 9'd1;
                        rail_run  <= code_at_rail ? ((rail_run == RAIL_LOCK) ? rail_run : rail_run + 7'd1) : '0;
                        out_run   <= in_window ? '0 : ((out_run == OUT_COUNT) ? out_run : out_run + 3'd1);
                        lock_run  <= good ? ((lock_run == LOCK_COUNT) ? lock_run : lock_run + 9'd1) : '0;

                        // RCBYP falls once the DAC has run a cycle on the code nearest the
                        // word, so the RC starts within half a code of it.
                        if (state == S_HANDOVER && rcbyp_q && decisions >= 9'd2 &&
                            ({1'b0, code} == word_round || decisions >= RC_LATEST))
                            rcbyp_q <= 1'b0;

                        // Settling gear. The RC starts up to half a code from the word and settles
                        // with a time constant of 16 to 32 cycles, so the integral path waits three
                        // of the slowest before it follows DEC; earlier it would chase that transient.
                        if (state == S_HANDOVER && decisions >= HOLD) begin
                            if (DEC != dec_last && !lock_gear) begin
                                if ((ki_settle >> 1) <= ki_lock) lock_gear <= 1'b1;
                                else                             ki_settle <= ki_settle >> 1;
                            end
                            if (lock_gear || decisions == HOLD + SETTLE_MAX) begin
                                lock_gear <= 1'b1;
                                state     <= S_WATCH;
                            end
                        end
                        if (state == S_WATCH && lock_run == LOCK_COUNT) begin
                            state      <= S_LOCKED;
                            lock_q     <= 1'b1;
                            lol_q      <= 1'b0;
                            passes     <= '0;
                            band_steps <= '0;
                        end

                        if (lost) begin
                            if (state == S_LOCKED) lol_q <= 1'b1;
                            lock_q   <= 1'b0;
                            pden_q   <= 1'b0;
                            rcbyp_q  <= 1'b1;
                            error    <= '0;
                            hold     <= '0;
                            c_timer  <= '0;
                            rail_run <= '0;
                            timer    <= '0;
                            if (at_rail) begin
                                if (next_band[6] || band_steps == BAND_STEPS) begin
                                    if (passes == PASSES - 2'd1) begin
                                        state     <= S_FAIL;
                                        calfail_q <= 1'b1;
                                        B         <= MID_BAND;
                                        word      <= MID_VALUE;
                                    end else begin
                                        passes    <= passes + 2'd1;
                                        state     <= S_BAND;
                                        band_kept <= '0;
                                        bit_index <= 3'd5;
                                        B         <= 6'd32;
                                        word      <= MID_VALUE;
                                    end
                                end else begin
                                    band       <= next_band[5:0];
                                    B          <= next_band[5:0];
                                    band_steps <= band_steps + 2'd1;
                                    word       <= MID_VALUE;
                                    state      <= S_FLL;
                                end
                            end else begin
                                word  <= acc;
                                state <= S_FLL;
                            end
                        end
                    end

                    // ----------------------------------------------------------------------------
                    default: begin
                        B      <= MID_BAND;
                        word   <= MID_VALUE;
                        lock_q <= 1'b0;
                    end
                endcase
            end
        end
    end

    // ============================================================================================
    // registers
    // ============================================================================================
    always_ff @(posedge REF or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            RDATA <= '0;
        end else begin
            case (ADDR)
                3'd0:    RDATA <= {5'd0, sel_q};
                3'd1:    RDATA <= {state, 1'b0, calfail_q, LOL, LOCK};
                3'd2:    RDATA <= {2'd0, B};
                3'd3:    RDATA <= {2'd0, code};
                3'd4:    RDATA <= {4'd0, trim_q};
                3'd5:    RDATA <= window_count[7:0];
                3'd6:    RDATA <= {2'd0, passes, 2'd0, window_count[9:8]};
                default: RDATA <= '0;
            endcase
        end
    end

    // ============================================================================================
    // outputs
    // ============================================================================================
    assign RCBYP   = rcbyp_q;
    assign PDEN    = pden_q;
    assign TRIM    = trim_q;
    assign SEL     = sel_q;
    assign CALFAIL = calfail_q;
    assign LOCK    = lock_q & ~ref_lost & ~lost_sticky;
    assign LOL     = lol_q | ref_lost | lost_sticky;
endmodule
