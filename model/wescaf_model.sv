`timescale 1ns / 1fs

module wescaf_model #(
    parameter int OFFSET = 36
) (
    input  logic [5:0] code,
    input  logic       osc,
    input  logic       kick,
    output logic       osc_sq
);

    real fc_hz = 2.14e6;
    real exponent = 0.72;
    real ratio = 1.068;
    real start_ns = 2000.0;

    real osc_hz;
    real f0_hz;

    function automatic real frequency(input int value);
        return fc_hz * ((OFFSET + value) / (OFFSET + 32.0)) ** exponent;
    endfunction

    task automatic configure(input real fc_in, input real exponent_in, input real ratio_in, input real start_in);
        fc_hz = fc_in;
        exponent = exponent_in;
        ratio = ratio_in;
        start_ns = start_in;
    endtask

    // one line a corner: name fc_mhz k ratio start_us
    task automatic load(input string path, input string corner, output bit found);
        int    file;
        int    fields;
        string line;
        string name;
        real   fc_mhz;
        real   exponent_in;
        real   ratio_in;
        real   start_us;

        found = 0;
        file = $fopen(path, "r");
        if (file == 0)
            return;
        while (!found && $fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s %f %f %f %f", name, fc_mhz, exponent_in, ratio_in, start_us);
            if (fields == 5 && name == corner) begin
                configure(fc_mhz * 1e6, exponent_in, ratio_in, start_us * 1e3);
                found = 1;
            end
        end
        $fclose(file);
    endtask

    always @* begin
        osc_hz = frequency(code);
        f0_hz = osc_hz / ratio;
    end

    // oscillator, running only in oscillator mode
    // Edges are placed on absolute times so that rounding to the time step
    // never accumulates over a count window.
    real edge_ns;

    initial begin
        osc_sq = 1'b0;
        forever begin
            wait (osc === 1'b1 && kick === 1'b0);
            #(start_ns);
            edge_ns = $realtime;
            while (osc === 1'b1 && kick === 1'b0) begin
                edge_ns = edge_ns + 0.5e9 / frequency(code);
                #(edge_ns - $realtime);
                if (osc === 1'b1 && kick === 1'b0)
                    osc_sq = ~osc_sq;
            end
            osc_sq = 1'b0;
        end
    end

endmodule
