// -----------------------------------------------------------------------------
// lo_cal_reset_tb.sv  Unknown outputs of lo_cal after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lo_cal_reset_tb;

    localparam int CASES        = 4;
    localparam int OUTPUT_BITS  = 8;
    localparam int CHECK_CYCLES = 320;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;
    logic clocks_on = 1'b0;

    logic [OUTPUT_BITS-1:0] outputs [CASES];
    logic [OUTPUT_BITS-1:0] unknown [CASES];
    int checks = 0;

    // ---------------------------------------------------------------- one instance per en and cal_en
    for (genvar case_index = 0; case_index < CASES; case_index++) begin : dut
        localparam logic EN     = case_index % 2;
        localparam logic CAL_EN = case_index / 2;

        logic       bypass, hold, cal_done, cal_error;
        logic [3:0] band;

        lo_cal lo_cal_inst (
            .ref_clk     (ref_clk),
            .div_clk     (div_clk),
            .rst_n       (rst_n),
            .en          (EN),
            .cal_en      (CAL_EN),
            .band_manual (4'b1010),
            .bypass      (bypass),
            .hold        (hold),
            .band        (band),
            .cal_done    (cal_done),
            .cal_error   (cal_error)
        );

        assign outputs[case_index] = {bypass, hold, band, cal_done, cal_error};
    end

    // ---------------------------------------------------------------- clocks
    // Neither clock moves until after the reset is released, so the first
    // checks see the reset values alone.
    always #10 if (clocks_on) ref_clk = ~ref_clk;
    always #1.6 if (clocks_on) div_clk = ~div_clk;

    // ---------------------------------------------------------------- checks
    task automatic check_outputs();
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1)
                    unknown[index][bit_index] = 1'b1;
        checks++;
    endtask

    initial begin
        int count;

        for (int index = 0; index < CASES; index++)
            unknown[index] = '0;

        // during reset
        // rst_n starts unknown and falls at 1 ns, because a level held from
        // time 0 gives the flops no edge to act on.
        #1 rst_n = 1'b0;
        #4 check_outputs();

        // after release, before any clock edge
        #5 rst_n = 1'b1;
        #0.001 check_outputs();
        #1 check_outputs();
        #8 check_outputs();

        // through wake, search and done
        clocks_on = 1'b1;
        repeat (CHECK_CYCLES) begin
            @(negedge ref_clk);
            check_outputs();
        end

        count = 0;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                count += unknown[index][bit_index];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
