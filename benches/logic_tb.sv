// Self-checking testbench of the combiner, fed with the bit streams of the real-number model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 62.5;
    localparam real MOVE = 10.0;    // after an edge, when TEST and RST_N move
    localparam real SAMPLE = 20.0;  // after an edge, when a bit or a word is read
    localparam int CLOCKS = 2000;
    localparam int SHOWN = 10;      // mismatches printed in full

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic v1, v2;
    logic [1:0] dout;

    mash_model model (.clk, .rst_n, .test, .v1, .v2, .dout());
    combiner dut (.clk, .rst_n, .test, .v1, .v2, .dout);

    // A decision read while RST_N is low is stored as 0 (-1), as the combiner's registers hold it.
    logic v1_bits [0:CLOCKS];
    logic v2_bits [0:CLOCKS];

    int clock = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int normal_words = 0;
    int test_words = 0;
    int reset_words = 0;
    int held_words = 0;
    bit reset_seen = 1'b0;
    logic [1:0] last_expected = 2'b00;
    bit [7:0] combinations_seen = '0;  // v1, v2 and the previous v2 of the normal-mode words

    // SEQUENCE
    // RST_N and TEST move 10 ns into a phase, ahead of the bits read in that phase.
    task automatic move_controls(input bit second_phase);
        case ({second_phase, 16'(clock)})
            {1'b1, 16'd4}:    rst_n = 1'b1;
            {1'b1, 16'd500}:  test = 1'b1;
            {1'b0, 16'd700}:  test = 1'b0;
            {1'b0, 16'd1000}: rst_n = 1'b0;
            {1'b0, 16'd1003}: rst_n = 1'b1;
            {1'b1, 16'd1300}: test = 1'b1;
            {1'b1, 16'd1400}: rst_n = 1'b0;
            {1'b1, 16'd1405}: rst_n = 1'b1;
            {1'b0, 16'd1600}: test = 1'b0;
            {1'b0, 16'd1800}: rst_n = 1'b0;
            {1'b1, 16'd1801}: rst_n = 1'b1;
            {1'b1, 16'd1900}: rst_n = 1'b0;
            {1'b1, 16'd1902}: rst_n = 1'b1;
            default: ;
        endcase
    endtask

    // CHECKS
    task automatic compare(input int word_clock, input logic [1:0] expected, input string mode);
        last_expected = expected;
        if ($isunknown(dout))
            unknown_outputs++;
        if (dout !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("clock %0d: DOUT %b where %b was expected (%s)", word_clock, dout, expected, mode);
        end
    endtask

    function automatic logic [1:0] combined(input logic v1_now, input logic v2_now, input logic v2_before);
        int value;
        value = (v1_now ? 1 : -1) + (v2_now ? 1 : -1) - (v2_before ? 1 : -1);
        return 2'((value + 3) / 2);
    endfunction

    // The word of clock n is registered at rising edge n + 1, so it is read in clock n + 1.
    // Icarus 13 gives $isunknown of a concatenation of array words as 1 whatever the bits, so
    // the bits are copied into one vector first.
    task automatic check_word(input int word_clock, input bit reset_at_edge, input bit test_at_edge);
        logic [2:0] bits;
        bits = {v1_bits[word_clock], v2_bits[word_clock], v2_bits[word_clock - 1]};
        if (reset_at_edge || !rst_n) begin
            compare(word_clock, 2'b00, "reset");
            reset_words++;
        end else if ($isunknown(bits)) begin
            failures++;
            $display("clock %0d: the model gave the bits %b", word_clock, bits);
        end else if (test_at_edge) begin
            compare(word_clock, bits[2:1], "TEST mode");
            test_words++;
        end else begin
            compare(word_clock, combined(bits[2], bits[1], bits[0]), "normal mode");
            combinations_seen[bits] = 1'b1;
            normal_words++;
        end
    endtask

    // UNKNOWN OUTPUTS
    always @(dout)
        if (reset_seen && $isunknown(dout))
            unknown_outputs++;

    always @(negedge rst_n) begin
        #1;
        reset_seen = 1'b1;
        compare(clock, 2'b00, "just after RST_N fell");
        reset_words++;
    end

    // STIMULUS
    initial begin
        bit reset_at_edge, test_at_edge;

        v1_bits[0] = 1'b0;
        v2_bits[0] = 1'b0;
        #5 rst_n = 1'b0;
        #(PERIOD - 5);

        for (clock = 1; clock <= CLOCKS; clock++) begin
            clk = 1'b1;
            reset_at_edge = !rst_n;
            test_at_edge = test;
            #MOVE move_controls(1'b0);
            #(SAMPLE - MOVE);
            if (clock > 1)
                check_word(clock - 1, reset_at_edge, test_at_edge);
            v1_bits[clock] = rst_n ? v1 : 1'b0;

            #(PERIOD / 2 - SAMPLE) clk = 1'b0;
            #MOVE move_controls(1'b1);
            #(SAMPLE - MOVE);
            v2_bits[clock] = rst_n ? v2 : 1'b0;

            // The word must hold until the next rising edge.
            compare(clock - 1, rst_n ? last_expected : 2'b00, "held through P2");
            held_words++;
            #(PERIOD / 2 - SAMPLE);
        end

        // A bench that skipped a mode or never met every bit pattern proves nothing.
        if (normal_words == 0 || test_words == 0 || reset_words == 0) begin
            failures++;
            $display("a mode went unchecked: %0d normal, %0d TEST mode and %0d reset words", normal_words, test_words, reset_words);
        end
        if (combinations_seen != 8'hff) begin
            failures++;
            $display("normal-mode words met only the bit patterns %b", combinations_seen);
        end

        $display("words checked: %0d normal, %0d in TEST mode, %0d in reset, %0d again in P2", normal_words, test_words, reset_words, held_words);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
