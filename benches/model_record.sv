// Record of mash_model: one DOUT word per clock, or a tester's capture with TEST high.
`timescale 1ns / 1ps

module model_record;

    localparam real HALF_PERIOD = 31.25;  // ns
    localparam real READ_DELAY = 10.0;    // ns after the rising edge that registers a word

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic v1, v2;
    logic [1:0] dout;

    integer first = 17;     // first clock recorded
    integer clocks = 65536;
    string path = "record.txt";
    string trace_path;
    integer file, edge_number;
    integer trace = 0;
    real y1_held;
    logic v1_held;

    mash_model model (.clk, .rst_n, .test, .v1, .v2, .dout);

    // Clock n starts at the n-th rising edge, which is the first one after RST_N is released
    // for n = 1, and its word is registered at edge n + 1. TEST is held for the whole run.
    // The trace takes y1 and v1 10 ns into p1 and u, y2 and v2 10 ns into p2, the states that
    // measure.topseq reads on the transistors for clock n.
    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("out=%s", path));
        void'($value$plusargs("test=%b", test));
        if (first < 1 || clocks < 1)
            $fatal(1, "model_record: first and clocks must be positive");

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_record: cannot write %s", path);
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "model_record: cannot write %s", trace_path);
            $fdisplay(trace, "clock u y1 v1 y2 v2");
        end
        if (test) begin
            $fdisplay(file, "# biome-cascade test capture");
            $fdisplay(file, "# clock_hz 16000000");
            $fdisplay(file, "# clocks %0d", clocks);
        end

        #20 rst_n = 1'b1;
        #30;
        for (edge_number = 1; edge_number <= first + clocks; edge_number = edge_number + 1) begin
            clk = 1'b1;
            #(READ_DELAY);
            if (edge_number > first) begin
                if (test)
                    $fdisplay(file, "%b %b", dout[1], dout[0]);
                else
                    $fdisplay(file, "%0d", dout);
            end
            y1_held = model.y1;
            v1_held = v1;
            #(HALF_PERIOD - READ_DELAY) clk = 1'b0;
            #(READ_DELAY);
            if (trace != 0)
                $fdisplay(trace, "%0d %.9e %.9e %0d %.9e %0d", edge_number, model.u, y1_held,
                          v1_held ? 1 : -1, model.y2, v2 ? 1 : -1);
            #(HALF_PERIOD - READ_DELAY);
        end
        $fclose(file);
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
