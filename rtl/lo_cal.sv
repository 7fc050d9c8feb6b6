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

    typedef enum logic [1:0] {
        OFF,
        MANUAL,
        CALIBRATE
    } state_t;

    state_t     state;
    logic [1:0] en_sync;

    // ---------------------------------------------------------------- en synchroniser
    // Reset by en itself as well, so a short drop of en always restarts the wake.
    always_ff @(posedge ref_clk or negedge rst_n or negedge en) begin
        if (!rst_n || !en)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    // ---------------------------------------------------------------- state
    // OFF covers the wake as well: the bypass below marks it.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            state <= OFF;
        else if (!en_sync[1])
            state <= OFF;
        else if (state == OFF && cal_en)
            state <= CALIBRATE;
        else if (state == OFF)
            state <= MANUAL;
    end

    // ---------------------------------------------------------------- outputs
    // The bypass is set by en without waiting for a clock and cleared by the
    // second ref_clk rising edge after en, so it lasts 20 to 40 ns.
    assign bypass = rst_n && en && !en_sync[1];

    // CALIBRATE keeps the hold reference on vctrl_int; the search itself is
    // not built yet, so band stays at band_manual and cal_done stays low.
    assign hold      = rst_n && en && (bypass || state == CALIBRATE);
    assign band      = (rst_n && en) ? band_manual : 4'b0000;
    assign cal_done  = 1'b0;
    assign cal_error = 1'b0;

endmodule
