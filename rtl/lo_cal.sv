// -----------------------------------------------------------------------------
// lo_cal.sv  Wake sequencer and band calibration state machine
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lo_cal (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_en,
    input  logic [3:0] band_manual,
    output logic       bypass,
    output logic       hold,
    output logic [3:0] band,
    output logic       cal_done,
    output logic       cal_error
);

    // ---------------------------------------------------------------- constants
    localparam logic [8:0] TARGET_COUNT  = 9'd250;
    // A band step is about 3 counts (1.2% of 250). The neighbour check leaves at
    // most half a step plus quantisation, so a kept count more than a step plus
    // two counts away means that no band holds 10 GHz at the hold voltage.
    localparam logic [8:0] ERROR_COUNTS  = 9'd5;
    // WAKE is entered one cycle after the synchronised en, so 7 + 2 settle
    // cycles open the first window 10 cycles after it.
    localparam logic [5:0] WAKE_CYCLES   = 6'd7;
    localparam logic [5:0] SETTLE_CYCLES = 6'd2;
    localparam logic [5:0] WINDOW_CYCLES = 6'd40;
    localparam logic [5:0] READ_CYCLES   = 6'd4;
    localparam logic [2:0] STEP_FOUND    = 3'd4;

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        MANUAL,
        SETTLE,
        COUNT,
        DECIDE,
        DONE
    } state_t;

    state_t     state, state_next;
    logic [1:0] en_sync;
    logic [5:0] timer, timer_next;
    logic [2:0] step, step_next;
    logic [3:0] code, code_next;
    logic [8:0] count_first, count_first_next;
    logic       done_next, error_next;
    logic       done_reg, error_reg;
    logic       window;
    logic       count_clear;
    logic       sync_reset_n;
    logic       count_reset_n;
    logic       en_synced;
    logic [3:0] trial_bit;

    logic [1:0] window_sync;
    logic [8:0] count;

    // ---------------------------------------------------------------- en synchroniser
    // Reset by en itself as well, so a short drop of en always restarts the wake.
    assign sync_reset_n = rst_n & en;

    always_ff @(posedge ref_clk or negedge sync_reset_n) begin
        if (!sync_reset_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    assign en_synced = en_sync[1];
    assign trial_bit = 4'b1000 >> step;

    // ---------------------------------------------------------------- distance from the target
    function automatic logic [8:0] distance(input logic [8:0] value);
        distance = (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
    endfunction

    // ---------------------------------------------------------------- next state
    always_comb begin
        state_next       = state;
        timer_next       = (timer == 6'd0) ? 6'd0 : timer - 6'd1;
        step_next        = step;
        code_next        = code;
        count_first_next = count_first;
        done_next        = done_reg;
        error_next       = error_reg;

        case (state)
            OFF: begin
                if (en_synced && cal_en) begin
                    state_next = WAKE;
                    timer_next = WAKE_CYCLES - 6'd1;
                    code_next  = 4'b1000;
                end else if (en_synced) begin
                    state_next = MANUAL;
                end
            end

            WAKE: begin
                if (timer == 6'd0) begin
                    state_next = SETTLE;
                    timer_next = SETTLE_CYCLES - 6'd1;
                end
            end

            SETTLE: begin
                if (timer == 6'd0) begin
                    state_next = COUNT;
                    timer_next = WINDOW_CYCLES - 6'd1;
                end
            end

            COUNT: begin
                if (timer == 6'd0) begin
                    state_next = DECIDE;
                    timer_next = READ_CYCLES - 6'd1;
                end
            end

            // The count is static by the last read cycle.
            DECIDE: begin
                if (timer == 6'd0) begin
                    state_next = SETTLE;
                    timer_next = SETTLE_CYCLES - 6'd1;
                    step_next  = step + 3'd1;

                    if (step < STEP_FOUND) begin
                        // successive approximation, MSB first
                        if (count < TARGET_COUNT)
                            code_next = code & ~trial_bit;
                        code_next = code_next | (trial_bit >> 1);
                    end else if (step == STEP_FOUND) begin
                        // The search ends at the largest code that reaches the
                        // target, so the other candidate is the next code up.
                        count_first_next = count;
                        if (code == 4'd15) begin
                            state_next = DONE;
                            done_next  = 1'b1;
                            error_next = (count == 9'd0) || (distance(count) > ERROR_COUNTS);
                        end else begin
                            code_next = code + 4'd1;
                        end
                    end else begin
                        state_next = DONE;
                        done_next  = 1'b1;
                        if (distance(count) < distance(count_first)) begin
                            error_next = (count == 9'd0) || (distance(count) > ERROR_COUNTS);
                        end else begin
                            code_next  = code - 4'd1;
                            error_next = (count_first == 9'd0) || (distance(count_first) > ERROR_COUNTS);
                        end
                    end
                end
            end

            default: ;
        endcase

        if (!en_synced) begin
            state_next = OFF;
            timer_next = 6'd0;
            step_next  = 3'd0;
            code_next  = 4'd0;
            done_next  = 1'b0;
            error_next = 1'b0;
        end
    end

    // ---------------------------------------------------------------- ref_clk registers
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            timer       <= 6'd0;
            step        <= 3'd0;
            code        <= 4'd0;
            count_first <= 9'd0;
            done_reg    <= 1'b0;
            error_reg   <= 1'b0;
            window      <= 1'b0;
            count_clear <= 1'b1;
        end else begin
            state       <= state_next;
            timer       <= timer_next;
            step        <= step_next;
            code        <= code_next;
            count_first <= count_first_next;
            done_reg    <= done_next;
            error_reg   <= error_next;
            window      <= (state_next == COUNT);
            count_clear <= !(state_next == COUNT || state_next == DECIDE);
        end
    end

    // ---------------------------------------------------------------- div_clk counter
    // The counter is cleared asynchronously from the ref_clk side outside COUNT
    // and DECIDE, so a stopped div_clk reads 0 rather than the last count. Its
    // input equals its reset value while the window is closed, so releasing the
    // clear at any phase of div_clk is safe.
    assign count_reset_n = rst_n & ~count_clear;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            window_sync <= 2'b00;
        else
            window_sync <= {window_sync[0], window};
    end

    always_ff @(posedge div_clk or negedge count_reset_n) begin
        if (!count_reset_n)
            count <= 9'd0;
        else if (window_sync[1] && count != 9'h1FF)
            count <= count + 9'd1;
    end

    // ---------------------------------------------------------------- outputs
    // The bypass is set by en without waiting for a clock and cleared by the
    // second ref_clk rising edge after en, so it lasts 20 to 40 ns. hold stays
    // up through the cycle between the synchronised en and WAKE.
    assign bypass    = rst_n && en && !en_synced;
    assign hold      = rst_n && en && (bypass
                                       || (state == OFF && cal_en)
                                       || state == WAKE || state == SETTLE
                                       || state == COUNT || state == DECIDE);
    // The oscillator wakes at the first trial code, or at band_manual.
    assign band      = !(rst_n && en)                 ? 4'b0000
                     : (state == OFF && cal_en)       ? 4'b1000
                     : (state == OFF || state == MANUAL) ? band_manual
                     : code;
    assign cal_done  = rst_n && en && done_reg;
    assign cal_error = rst_n && en && error_reg;

endmodule
