// Real-number behavioural model of the 1-1 MASH modulator, for simulation only.
`timescale 1ns / 1ps

module mash_model (
    input  logic       clk,    // p1 while high, 62.5 ns period
    input  logic       rst_n,  // resets the combiner only
    input  logic       test,
    output logic       v1,     // comp1's latched decision, settles 2 ns after the rising edge
    output logic       v2,     // comp2's latched decision, settles 2 ns after the falling edge
    output logic [1:0] dout    // from an instance of rtl/combiner.sv, unchanged
);

    localparam real VREF = 0.5;               // V differential, also full scale of the input
    localparam real PI = 3.14159265358979;
    localparam real LATCH_DELAY = 2.0;        // ns
    localparam integer GAUSS_SIGMA = 1000000; // $dist_normal draws integers
    localparam real MICROVOLT = 1.0e-6;
    localparam real STAGE1_SMALL_SWING = 0.1; // V of y1 where gain1_small_db holds
    localparam real STAGE1_FULL_SWING = 0.3;
    localparam real STAGE2_SMALL_SWING = 0.06;
    localparam real STAGE2_FULL_SWING = 0.25;

    // BLOCK PARAMETERS
    // A gain of 200 dB stands for an ideal OTA.
    real a1 = 0.4;                // Cs1/Ci1
    real gain1_small_db = 200.0;
    real gain1_full_db = 200.0;
    real settle1_err = 0.0;       // share of the p2 step left unsettled
    real hold1_step_mv = 0.0;     // move of y1 into p1 per unit of the v1 of that p2
    real cs2_gain = 0.625;        // Cs2/Ci2
    real cd2_gain = 0.25;         // Cd2/Ci2
    real cf2_gain = 0.25;         // Cf2/Ci2
    real gain2_small_db = 200.0;
    real gain2_full_db = 200.0;
    real settle2_err = 0.0;
    real noise1_uv = 0.0;         // rms per clock, referred to u
    real noise2_uv = 0.0;         // rms per clock, referred to y1
    integer seed = 1;

    // INPUT
    // A sine of input_dbfs at input_bin of an input_record-clock record, or a DC level of
    // input_dc full scales when that plusarg is given.
    real input_dbfs = -6.0;
    integer input_bin = 61;
    integer input_record = 65536;
    real input_dc = 0.0;
    bit dc_input = 1'b0;
    string input_file;
    integer input_fd = 0;  // one level a clock, in volts, from clock 1 on

    real inverse1_small, inverse1_full, inverse2_small, inverse2_full;  // 1/A
    real amplitude;                                                     // V

    initial begin
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("gain1_small_db=%f", gain1_small_db));
        void'($value$plusargs("gain1_full_db=%f", gain1_full_db));
        void'($value$plusargs("settle1_err=%f", settle1_err));
        void'($value$plusargs("hold1_step_mv=%f", hold1_step_mv));
        void'($value$plusargs("cs2_gain=%f", cs2_gain));
        void'($value$plusargs("cd2_gain=%f", cd2_gain));
        void'($value$plusargs("cf2_gain=%f", cf2_gain));
        void'($value$plusargs("gain2_small_db=%f", gain2_small_db));
        void'($value$plusargs("gain2_full_db=%f", gain2_full_db));
        void'($value$plusargs("settle2_err=%f", settle2_err));
        void'($value$plusargs("noise1_uv=%f", noise1_uv));
        void'($value$plusargs("noise2_uv=%f", noise2_uv));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("input_dbfs=%f", input_dbfs));
        void'($value$plusargs("input_bin=%d", input_bin));
        void'($value$plusargs("input_record=%d", input_record));
        dc_input = $value$plusargs("input_dc=%f", input_dc);

        if ($value$plusargs("input_file=%s", input_file)) begin
            input_fd = $fopen(input_file, "r");
            if (input_fd == 0)
                $fatal(1, "mash_model: cannot read %s", input_file);
        end

        if (a1 <= 0.0 || cs2_gain <= 0.0 || cd2_gain <= 0.0 || cf2_gain <= 0.0)
            $fatal(1, "mash_model: capacitor ratios must be positive");
        if (settle1_err < 0.0 || settle1_err >= 1.0 || settle2_err < 0.0 || settle2_err >= 1.0)
            $fatal(1, "mash_model: settling errors must lie in [0, 1)");
        if (noise1_uv < 0.0 || noise2_uv < 0.0)
            $fatal(1, "mash_model: noise must not be negative");
        if (input_record <= 0)
            $fatal(1, "mash_model: input_record must be positive");

        inverse1_small = 10.0 ** (-gain1_small_db / 20.0);
        inverse1_full = 10.0 ** (-gain1_full_db / 20.0);
        inverse2_small = 10.0 ** (-gain2_small_db / 20.0);
        inverse2_full = 10.0 ** (-gain2_full_db / 20.0);
        amplitude = 10.0 ** (input_dbfs / 20.0) * VREF;
    end

    // OTA AND INTEGRATOR
    // 1/A is interpolated in |y| between the two swings and held beyond them.
    function automatic real inverse_gain(real y, real small_inverse, real full_inverse, real small_swing, real full_swing);
        real share;
        share = ((y < 0.0 ? -y : y) - small_swing) / (full_swing - small_swing);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return small_inverse + share * (full_inverse - small_inverse);
    endfunction

    // The state is the charge on the integrating capacitor over its value, q = y (1 + 1/A), which
    // the hold phase keeps. In the integrating phase the input capacitors (load, as a ratio to
    // the integrating capacitor) deliver drive less their share of the virtual-ground error y/A,
    // and a fraction settle_err of the charge step is never transferred.
    function automatic real integrate(real charge, real drive, real load, real settle_err,
                                      real small_inverse, real full_inverse, real small_swing, real full_swing);
        real inverse, target;
        inverse = inverse_gain(charge + drive, small_inverse, full_inverse, small_swing, full_swing);
        target = (charge + drive) / (1.0 + (1.0 + load) * inverse) * (1.0 + inverse);
        return charge + (1.0 - settle_err) * (target - charge);
    endfunction

    function automatic real held_output(real charge, real small_inverse, real full_inverse, real small_swing, real full_swing);
        return charge / (1.0 + inverse_gain(charge, small_inverse, full_inverse, small_swing, full_swing));
    endfunction

    function automatic real bipolar(logic bit_value);
        return bit_value ? 1.0 : -1.0;
    endfunction

    // STATE
    real q1 = 0.0, y1 = 0.0;  // stage 1 charge and held output, V
    real q2 = 0.0, y2 = 0.0;
    real y1_sampled;          // Cs2's sample of y1 at the end of p2, with stage-2 noise
    real u;                   // input sampled by Cs1, with stage-1 noise
    real drive1, drive2;
    logic v1_raw;
    integer clock = 0;

    initial begin
        v1 = 1'b0;
        v2 = 1'b0;
    end

    // P1: COMP1 DECIDES, STAGE 2 INTEGRATES
    // comp1 decides on the held y1. Cs2 took y1 at the end of p2, before the output moved by
    // hold1_step_mv times the v1 still latched from that p2, so the move is taken off again.
    // Cd2 follows the raw decision of this edge and Cf2 the v2 latched in the previous period.
    always @(posedge clk) begin
        clock = clock + 1;
        y1_sampled = y1 - hold1_step_mv * 1.0e-3 * bipolar(v1)
                     + noise2_uv * MICROVOLT * $dist_normal(seed, 0, GAUSS_SIGMA) / GAUSS_SIGMA;
        v1_raw = y1 > 0.0;
        v1 <= #LATCH_DELAY v1_raw;

        drive2 = cs2_gain * y1_sampled - cd2_gain * bipolar(v1_raw) * VREF - cf2_gain * bipolar(v2) * VREF;
        q2 = integrate(q2, drive2, cs2_gain + cd2_gain + cf2_gain, settle2_err,
                       inverse2_small, inverse2_full, STAGE2_SMALL_SWING, STAGE2_FULL_SWING);
        y2 = held_output(q2, inverse2_small, inverse2_full, STAGE2_SMALL_SWING, STAGE2_FULL_SWING);
    end

    // P2: COMP2 DECIDES, STAGE 1 INTEGRATES
    always @(negedge clk) begin
        v2 <= #LATCH_DELAY (y2 > 0.0);

        if (input_fd != 0) begin
            if ($fscanf(input_fd, "%f", u) != 1)
                $fatal(1, "mash_model: %s holds no level for clock %0d", input_file, clock);
        end else if (dc_input)
            u = input_dc * VREF;
        else
            u = amplitude * $sin(2.0 * PI * input_bin * (clock % input_record) / input_record);
        u = u + noise1_uv * MICROVOLT * $dist_normal(seed, 0, GAUSS_SIGMA) / GAUSS_SIGMA;

        drive1 = a1 * (u - bipolar(v1) * VREF);
        q1 = integrate(q1, drive1, a1, settle1_err,
                       inverse1_small, inverse1_full, STAGE1_SMALL_SWING, STAGE1_FULL_SWING);
        y1 = held_output(q1, inverse1_small, inverse1_full, STAGE1_SMALL_SWING, STAGE1_FULL_SWING);
    end

    // CANCELLATION LOGIC
    combiner combine (.clk, .rst_n, .test, .v1, .v2, .dout);

endmodule
