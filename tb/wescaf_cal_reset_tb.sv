`timescale 1ns / 1fs

module wescaf_cal_reset_tb;

    localparam real CLOCK_NS = 125.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [8:0] target = 9'd137;
    logic       osc_sq;
    logic [5:0] code;
    logic       osc;
    logic       kick;
    logic       done;

    bit armed = 0;
    bit code_unknown = 0;
    bit osc_unknown = 0;
    bit kick_unknown = 0;
    bit done_unknown = 0;
    int edges_checked = 0;

    wescaf_cal dut (
        .clk,
        .rst_n,
        .osc_sq,
        .target,
        .code,
        .osc,
        .kick,
        .done
    );

    wescaf_model model (
        .code,
        .osc,
        .kick,
        .osc_sq
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // every clock edge from the first reset assertion on
    always @(clk)
        if (armed) begin
            edges_checked++;
            if ($isunknown(code))
                code_unknown = 1;
            if ($isunknown(osc))
                osc_unknown = 1;
            if ($isunknown(kick))
                kick_unknown = 1;
            if ($isunknown(done))
                done_unknown = 1;
        end

    initial begin
        // registers are unknown until the first reset
        repeat (3) @(posedge clk);
        #40 rst_n = 1'b0;
        armed = 1;
        repeat (8) @(posedge clk);
        #30 rst_n = 1'b1;

        // a full calibration, then a reset in the middle of a count window
        wait (done === 1'b1);
        repeat (20) @(posedge clk);
        #20 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #50 rst_n = 1'b1;
        repeat (400) @(posedge clk);
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #70 rst_n = 1'b1;
        wait (done === 1'b1);
        repeat (20) @(posedge clk);

        $display("clock edges checked: %0d", edges_checked);
        $display("unknown_outputs = %0d", code_unknown + osc_unknown + kick_unknown + done_unknown);
        $finish;
    end

    // a hung sequence stops the run without the figure line
    initial begin
        #2ms;
        $display("reset test did not reach done");
        $finish;
    end

endmodule
