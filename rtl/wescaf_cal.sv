`timescale 1ns / 1ps

module wescaf_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       osc_sq,
    input  logic [8:0] target,
    output logic [5:0] code,
    output logic       osc,
    output logic       kick,
    output logic       done
);

    localparam int KICK_CYCLES = 16;
    localparam int FIRST_SETTLE_CYCLES = 96;
    localparam int SETTLE_CYCLES = 32;
    localparam int WINDOW_CYCLES = 256;
    localparam int READ_CYCLES = 16;

    typedef enum logic [2:0] {
        START,
        KICKING,
        SETTLING,
        COUNTING,
        READING,
        FINISHING,
        HOLDING
    } state_t;

    state_t     state;
    logic [7:0] timer;
    logic [5:0] trial;
    logic       gate;
    logic       count_clear_n;
    logic [8:0] count;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // sequence and search
    // Reset leaves the DAC at mid-code in filter mode.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= START;
            timer <= '0;
            trial <= 6'b100000;
            code <= 6'b100000;
            osc <= 1'b0;
            kick <= 1'b0;
            done <= 1'b0;
            gate <= 1'b0;
            count_clear_n <= 1'b0;
        end else begin
            count_clear_n <= 1'b1;
            case (state)
                START: begin
                    state <= KICKING;
                    kick <= 1'b1;
                    timer <= 8'(KICK_CYCLES - 1);
                end

                KICKING:
                    if (timer == 0) begin
                        state <= SETTLING;
                        kick <= 1'b0;
                        osc <= 1'b1;
                        timer <= 8'(FIRST_SETTLE_CYCLES - 1);
                        count_clear_n <= 1'b0;
                    end else
                        timer <= timer - 1'b1;

                SETTLING:
                    if (timer == 0) begin
                        state <= COUNTING;
                        gate <= 1'b1;
                        timer <= 8'(WINDOW_CYCLES - 1);
                    end else
                        timer <= timer - 1'b1;

                COUNTING:
                    if (timer == 0) begin
                        state <= READING;
                        gate <= 1'b0;
                        timer <= 8'(READ_CYCLES - 1);
                    end else
                        timer <= timer - 1'b1;

                READING:
                    if (timer == 0) begin
                        if (count > target)
                            code <= (code & ~trial) | (trial >> 1);
                        else
                            code <= code | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            state <= FINISHING;
                            osc <= 1'b0;
                        end else begin
                            state <= SETTLING;
                            timer <= 8'(SETTLE_CYCLES - 1);
                            count_clear_n <= 1'b0;
                        end
                    end else
                        timer <= timer - 1'b1;

                FINISHING: begin
                    state <= HOLDING;
                    done <= 1'b1;
                end

                default: ;
            endcase
        end

    // edge counters in the oscillator's own domain
    // Each counter synchronises the gate on its own edge, so the sum resolves
    // one edge. count_clear_n is released while the gate is low, so a counter
    // leaving reset sees no change on its data input.
    logic [1:0] rise_gate;
    logic [1:0] fall_gate;
    logic [8:0] rise_count;
    logic [8:0] fall_count;

    always_ff @(posedge osc_sq or negedge count_clear_n)
        if (!count_clear_n) begin
            rise_gate <= 2'b00;
            rise_count <= '0;
        end else begin
            rise_gate <= {rise_gate[0], gate};
            if (rise_gate[1] && rise_count != '1)
                rise_count <= rise_count + 1'b1;
        end

    always_ff @(negedge osc_sq or negedge count_clear_n)
        if (!count_clear_n) begin
            fall_gate <= 2'b00;
            fall_count <= '0;
        end else begin
            fall_gate <= {fall_gate[0], gate};
            if (fall_gate[1] && fall_count != '1)
                fall_count <= fall_count + 1'b1;
        end

    // saturating sum, read while both counters are still
    logic [9:0] edge_sum;

    assign edge_sum = rise_count + fall_count;
    assign count = edge_sum[9] ? '1 : edge_sum[8:0];

endmodule
