`timescale 1ns / 1fs

module wescaf_model_top;

    localparam real CLOCK_NS = 125.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [8:0] target = 9'd137;
    logic       osc_sq;
    logic [5:0] code;
    logic       osc;
    logic       kick;
    logic       done;

    string parameter_file = "model/corners.txt";
    string corner = "tt";
    int    target_count = 137;
    real   fc_mhz;
    real   exponent;
    real   released;
    bit    found;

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

    initial begin
        void'($value$plusargs("params=%s", parameter_file));
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("target=%d", target_count));
        model.load(parameter_file, corner, found);
        if (!found) begin
            $display("corner %s not found in %s", corner, parameter_file);
            $fatal(1);
        end

        // +fc_mhz and +k override the corner's line
        if ($value$plusargs("fc_mhz=%f", fc_mhz))
            model.fc_hz = fc_mhz * 1.0e6;
        if ($value$plusargs("k=%f", exponent))
            model.exponent = exponent;
        target = target_count[8:0];

        repeat (4) @(posedge clk);
        #30 rst_n = 1'b1;
        released = $realtime;

        fork
            wait (done === 1'b1);
            #1ms;
        join_any
        if (done !== 1'b1) begin
            $display("corner %s: done never rose", corner);
            $fatal(1);
        end

        $display("corner %s, target %0d", corner, target_count);
        $display("code = %0d", code);
        $display("cal_time_us = %0.3f", ($realtime - released) / 1000.0);
        $display("f0_mhz = %0.4f", model.f0_hz / 1.0e6);
        $display("osc_mhz = %0.4f", model.osc_hz / 1.0e6);
        $finish;
    end

endmodule
