`timescale 1ns / 1fs

module wescaf_cal_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real WINDOW_NS = 256 * CLOCK_NS;
    localparam real LIMIT_US = 400.0;
    localparam int MAX_EDGES = 8192;
    localparam int MAX_MESSAGES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [8:0] target = 9'd137;
    logic       osc_sq;
    logic [5:0] code;
    logic       osc;
    logic       kick;
    logic       done;

    int failures = 0;
    int cases = 0;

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

    // log of oscillator edges
    real edge_times[MAX_EDGES];
    bit  edge_rising[MAX_EDGES];
    int  edge_total = 0;

    always @(osc_sq)
        if (osc_sq !== 1'bx && edge_total < MAX_EDGES) begin
            edge_times[edge_total] = $realtime;
            edge_rising[edge_total] = osc_sq;
            edge_total++;
        end

    task automatic fail(input string name, input string message);
        failures++;
        if (failures <= MAX_MESSAGES)
            $display("FAIL %s at %0.3f us: %s", name, $realtime / 1000.0, message);
    endtask

    // samples each clock edge shortly after it, when launched values are out
    task automatic step();
        @(posedge clk);
        #1;
    endtask

    task automatic expect_outputs(input string name, input logic [5:0] want_code, input logic want_osc,
                                  input logic want_kick, input logic want_done);
        if (code !== want_code || osc !== want_osc || kick !== want_kick || done !== want_done)
            fail(name, $sformatf("code %b osc %b kick %b done %b, expected code %b osc %b kick %b done %b",
                                 code, osc, kick, done, want_code, want_osc, want_kick, want_done));
    endtask

    // edges in (opened, closed], as the two synchronised counters see them
    function automatic int edges_between(input real opened, input real closed);
        int total = 0;
        for (int i = 0; i < edge_total; i++)
            if (edge_times[i] > opened && edge_times[i] <= closed)
                total++;
        return total;
    endfunction

    function automatic real nearest_edge(input real moment);
        real nearest = 1.0e12;
        real distance;
        for (int i = 0; i < edge_total; i++) begin
            distance = edge_times[i] > moment ? edge_times[i] - moment : moment - edge_times[i];
            if (distance < nearest)
                nearest = distance;
        end
        return nearest;
    endfunction

    // time of the last counting edge of one polarity after the window closes
    function automatic real last_count_edge(input real closed, input bit rising);
        int seen = 0;
        for (int i = 0; i < edge_total; i++)
            if (edge_times[i] > closed && edge_rising[i] == rising) begin
                seen++;
                if (seen == 2)
                    return edge_times[i];
            end
        return -1.0;
    endfunction

    // edges a window holds at one code, from the model frequency
    function automatic real estimated_count(input int value);
        return 2.0 * model.frequency(value) * WINDOW_NS * 1.0e-9;
    endfunction

    task automatic run_case(input string name, input real fc_hz, input real exponent, input real start_ns,
                            input int threshold, input int first_count);
        logic [5:0] expected;
        logic [5:0] trial;
        int         settle;
        int         counts[6];
        int         edges;
        real        below;
        real        above;
        real        released;
        real        opened;
        real        closed;
        real        decided;
        real        cal_time_us;
        real        last_edge;
        bit         kicked;

        cases++;
        model.configure(fc_hz, exponent, 1.068, start_ns);
        target = threshold[8:0];

        // reset, asserted away from a clock edge
        @(posedge clk);
        #40 rst_n = 1'b0;
        repeat (6) begin
            step();
            expect_outputs({name, " reset"}, 6'b100000, 1'b0, 1'b0, 1'b0);
        end
        edge_total = 0;
        @(posedge clk);
        #30 rst_n = 1'b1;
        released = $realtime;

        // synchroniser, then kick
        kicked = 0;
        for (int i = 0; i < 4 && !kicked; i++) begin
            step();
            if (kick === 1'b1)
                kicked = 1;
            else
                expect_outputs({name, " synchroniser"}, 6'b100000, 1'b0, 1'b0, 1'b0);
        end
        if (!kicked) begin
            fail(name, "no kick within 4 clock cycles of reset release");
            return;
        end
        expect_outputs({name, " kick"}, 6'b100000, 1'b0, 1'b1, 1'b0);
        repeat (15) begin
            step();
            expect_outputs({name, " kick"}, 6'b100000, 1'b0, 1'b1, 1'b0);
        end

        // switch-over on one edge
        step();
        expect_outputs({name, " switch-over"}, 6'b100000, 1'b1, 1'b0, 1'b0);

        expected = 6'b100000;
        trial = 6'b100000;
        settle = 96;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            repeat (settle) begin
                step();
                expect_outputs({name, " settle"}, expected, 1'b1, 1'b0, 1'b0);
            end
            opened = $realtime - 1.0;
            repeat (256) begin
                step();
                expect_outputs({name, " count"}, expected, 1'b1, 1'b0, 1'b0);
            end
            closed = $realtime - 1.0;
            repeat (15) begin
                step();
                expect_outputs({name, " read"}, expected, 1'b1, 1'b0, 1'b0);
            end
            step();
            decided = $realtime - 1.0;

            edges = edges_between(opened, closed);
            counts[5 - bit_index] = edges > 511 ? 511 : edges;
            if (nearest_edge(opened) < 0.001 || nearest_edge(closed) < 0.001)
                fail(name, $sformatf("bit %0d: an oscillator edge meets a window edge, so the count is ambiguous", bit_index));
            for (int polarity = 0; polarity < 2; polarity++) begin
                last_edge = last_count_edge(closed, polarity[0]);
                if (last_edge < 0.0 || last_edge > decided - 1.0)
                    fail(name, $sformatf("bit %0d: a counter still moves when the count is read", bit_index));
            end

            if (counts[5 - bit_index] > threshold)
                expected = (expected & ~trial) | (trial >> 1);
            else
                expected = expected | (trial >> 1);
            trial = trial >> 1;

            if (bit_index > 0)
                expect_outputs({name, " decision"}, expected, 1'b1, 1'b0, 1'b0);
            else
                expect_outputs({name, " return"}, expected, 1'b0, 1'b0, 1'b0);
            settle = 32;
        end

        // done one edge after the return to filter mode
        step();
        expect_outputs({name, " done"}, expected, 1'b0, 1'b0, 1'b1);
        cal_time_us = ($realtime - 1.0 - released) / 1000.0;
        if (cal_time_us >= LIMIT_US)
            fail(name, $sformatf("calibration took %0.2f us", cal_time_us));
        repeat (40) begin
            step();
            expect_outputs({name, " hold"}, expected, 1'b0, 1'b0, 1'b1);
        end

        if (first_count >= 0 && counts[0] != first_count)
            fail(name, $sformatf("first window counted %0d edges, the case needs %0d", counts[0], first_count));

        // The search must end at the highest code whose count does not exceed
        // the target, within the one edge that the window phase can add.
        below = code > 0 ? estimated_count(code) : 0.0;
        above = code < 63 ? estimated_count(code + 1) : 512.0;
        if (below >= threshold + 1.0 || above <= threshold)
            fail(name, $sformatf("code %0d does not bracket the target: %0.2f and %0.2f edges", code, below, above));

        $display("case %-11s target %3d counts %3d %3d %3d %3d %3d %3d code %2d (%6.2f to %6.2f edges) cal_time %0.2f us",
                 name, threshold, counts[0], counts[1], counts[2], counts[3], counts[4], counts[5],
                 code, below, above, cal_time_us);
    endtask

    string parameter_file = "model/corners.txt";

    task automatic run_corner(input string corner, input int threshold);
        bit found;
        model.load(parameter_file, corner, found);
        if (!found) begin
            fail(corner, {"corner missing from ", parameter_file});
            return;
        end
        run_case(corner, model.fc_hz, model.exponent, model.start_ns, threshold, -1);
    endtask

    initial begin
        void'($value$plusargs("params=%s", parameter_file));

        // corners of the model at the nominal target
        run_corner("tt", 137);
        run_corner("ss_cold", 137);
        run_corner("ss_hot", 137);
        run_corner("ff_cold", 137);

        // targets across the range
        run_case("low", 2.2e6, 0.72, 1913.7, 100, -1);
        run_case("mid", 2.2e6, 0.72, 1913.7, 137, -1);
        run_case("high", 2.2e6, 0.72, 1913.7, 180, -1);
        run_case("top", 2.2e6, 0.72, 1913.7, 250, -1);
        run_case("floor", 2.2e6, 0.72, 1913.7, 0, -1);
        run_case("ceiling", 2.2e6, 0.72, 1913.7, 511, -1);

        // other (fc, k) sets
        run_case("slow_steep", 1.6e6, 0.82, 1913.7, 137, -1);
        run_case("fast_flat", 3.2e6, 0.65, 1913.7, 137, -1);
        run_case("late_start", 2.1e6, 0.75, 10000.0, 137, -1);

        // odd and even counts one edge apart at the first trial
        run_case("odd_above", 2.109375e6, 0.72, 1913.7, 134, 135);
        run_case("odd_equal", 2.109375e6, 0.72, 1913.7, 135, 135);
        run_case("even_above", 2.09375e6, 0.72, 1913.7, 133, 134);
        run_case("even_equal", 2.09375e6, 0.72, 1913.7, 134, 134);

        $display("cases run: %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
