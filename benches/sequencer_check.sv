`timescale 1ns/1ps

// Self-checking testbench of the sequencer RTL around the ideal real-number analog model. It prints failures = N
// and exits non-zero only when it cannot run.
module sequencer_check;

    localparam real PERIOD = 31.25;
    localparam real VREF = 1.5;
    localparam real LSB = VREF / 512.0;
    localparam int GROUPS = 11;
    localparam int FALLING_GROUPS = 2;
    localparam int REPORTED = 20;

    int units [1:GROUPS] = '{224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1};

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               decision;
    logic [12*13-1:0]   trim_w = '0;
    logic signed [10:0] trim_offset = '0;
    logic               sample;
    logic               cmp_en;
    logic [11:1]        dac_p;
    logic [11:1]        dac_n;
    logic [11:0]        raw;
    logic [9:0]         dout;
    logic               valid;
    real                vd = 0.0;
    real                vd_slope = 0.0;

    sar_sequencer dut (.*);

    sar_analog analog (
        .clk(clk),
        .sample(sample),
        .cmp_en(cmp_en),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .vd(vd),
        .vd_slope(vd_slope),
        .decision(decision)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Checks
    int  failures = 0;
    int  checks = 0;
    int  conversions = 0;
    real input_lsb = 0.0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL conversion %0d, input %0.3f LSB, at %0t ps: %s", conversions, input_lsb, $time, what);
        end
    endtask

    // Expected codes
    // An expected code is the ideal code moved by the offset word rounded to a whole LSB (exact), or the ideal
    // code give or take one (near), or no expectation beyond the output formula.
    localparam int EXACT = 0;
    localparam int NEAR = 1;
    localparam int FORMULA_ONLY = 2;

    int code_rule = EXACT;
    int code_shift = 0;

    function automatic int word(input int k);
        return trim_w[13*k - 1 -: 13];
    endfunction

    function automatic int clamp_code(input int code);
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    function automatic int ideal_code(input real x);
        return clamp_code($rtoi($floor(x + 512.0)));
    endfunction

    // clamp(round_half_up(sum W_k d_k + offset), 0, 1023), in whole LSB from Q9.4 words
    function automatic int formula_code(input logic [11:0] bits);
        int sum;
        sum = trim_offset;
        for (int k = 1; k <= 12; k++)
            if (bits[12 - k])
                sum += word(k);
        return clamp_code($rtoi($floor(real'(sum) / 16.0 + 0.5)));
    endfunction

    // Cycle monitor
    // The bench counts cycles itself from the release of reset. At each rising edge it notes the decision the
    // sequencer takes there, then reads the outputs 1 ns later.
    bit          running = 1'b0;
    int          cycle = 15;
    logic [11:1] last_p = '0;
    logic [11:1] last_n = '0;
    logic [11:0] decisions;
    int          switches [1:GROUPS];

    task automatic check_cycle(input logic taken);
        logic [11:1] rising_p;
        logic [11:1] rising_n;
        logic [11:1] falling;
        int g;
        bit on_p;
        bit once;
        int expected;

        check(sample === (cycle < 2), $sformatf("cycle %0d: sample %b", cycle, sample));
        check(cmp_en === (cycle >= 2 && cycle <= 13), $sformatf("cycle %0d: cmp_en %b", cycle, cmp_en));
        check(valid === (cycle == 15), $sformatf("cycle %0d: valid %b", cycle, valid));

        if (cycle == 0) begin
            decisions = 'x;
            for (g = 1; g <= GROUPS; g++)
                switches[g] = 0;
        end

        // decision k is taken at the edge that starts cycle k + 2
        if (cycle >= 3 && cycle <= 14)
            decisions[14 - cycle] = taken;

        // Bottom plates
        rising_p = dac_p & ~last_p;
        rising_n = dac_n & ~last_n;
        falling = (last_p & ~dac_p) | (last_n & ~dac_n);
        for (g = 1; g <= GROUPS; g++)
            switches[g] += (rising_p[g] === 1'b1) + (rising_n[g] === 1'b1);

        if (cycle >= 3 && cycle <= 13) begin
            g = cycle - 2;
            check((rising_p | rising_n) === 11'b1 << (g - 1),
                  $sformatf("cycle %0d: groups %b moved on P and %b on N, expected group %0d alone", cycle, rising_p,
                            rising_n, g));
            // falling groups go on the higher side, lifted groups on the lower side
            on_p = g <= FALLING_GROUPS ? taken : !taken;
            check(on_p ? rising_p[g] === 1'b1 : rising_n[g] === 1'b1,
                  $sformatf("cycle %0d: group %0d (%0d units) after decision %0d = %b moved on %s, expected %s", cycle,
                            g, units[g], g, taken, rising_p[g] === 1'b1 ? "P" : "N", on_p ? "P" : "N"));
        end else if (cycle != 15) begin
            check(rising_p === '0 && rising_n === '0,
                  $sformatf("cycle %0d: groups %b on P and %b on N moved outside the decision cycles", cycle, rising_p,
                            rising_n));
        end
        if (cycle != 15)
            check(falling === '0, $sformatf("cycle %0d: groups %b returned before cycle 15", cycle, falling));
        if (cycle <= 2)
            check(dac_p === '0 && dac_n === '0,
                  $sformatf("cycle %0d: dac_p %b dac_n %b away from the start levels", cycle, dac_p, dac_n));

        if (cycle == 14)
            check(raw === decisions, $sformatf("raw %b, decisions %b", raw, decisions));

        if (cycle == 15) begin
            check(dac_p === '0 && dac_n === '0,
                  $sformatf("cycle 15: dac_p %b dac_n %b, every bottom plate must return", dac_p, dac_n));
            once = 1'b1;
            for (g = 1; g <= GROUPS; g++)
                if (switches[g] > 1)
                    once = 1'b0;
            check(once, "a group switched more than once in the conversion");
            check(raw === decisions, $sformatf("cycle 15: raw %b, decisions %b", raw, decisions));

            expected = formula_code(raw);
            check(dout === expected[9:0],
                  $sformatf("dout %0d, the formula gives %0d from raw %b", dout, expected, raw));
            expected = clamp_code(ideal_code(input_lsb) + code_shift);
            if (code_rule == EXACT)
                check(dout === expected[9:0], $sformatf("dout %0d, ideal code %0d", dout, expected));
            else if (code_rule == NEAR)
                check(!$isunknown(dout) && int'(dout) >= expected - 1 && int'(dout) <= expected + 1,
                      $sformatf("dout %0d, ideal code %0d", dout, expected));
            conversions++;
        end

        last_p = dac_p;
        last_n = dac_n;
    endtask

    always @(posedge clk) begin
        if (running) begin
            logic taken;
            taken = decision;
            #1;
            cycle = (cycle + 1) % 16;
            check_cycle(taken);
        end
    end

    // Stimulus
    // A new input is applied at the edge that starts cycle 0 and sampled two cycles later.
    task automatic convert(input real x);
        @(posedge sample);
        input_lsb = x;
        vd = x * LSB;
        @(posedge valid);
        #2;
    endtask

    function automatic int quantize(input real value);
        return $rtoi($floor(value * 16.0 + 0.5));
    endfunction

    // Q9.4 words for an attenuation a, and a top-plate parasitic in the model that gives it
    task automatic set_attenuation(input real a);
        for (int k = 1; k <= GROUPS; k++)
            trim_w[13*k - 1 -: 13] = quantize(2.0 * units[k] * a);
        trim_w[13*12 - 1 -: 13] = quantize(a);
        trim_offset = quantize(511.0 * (1.0 - a));
        analog.parasitic_cap = 512.0 * analog.unit_cap * (1.0 / a - 1.0);
        analog.configure();
    endtask

    // Inputs
    // Code centres, thresholds approached from both sides, and inputs beyond full scale
    task automatic convert_centres(input int first, input int last, input int stride);
        for (int code = first; code <= last; code += stride)
            convert(code - 512 + 0.5);
    endtask

    task automatic convert_thresholds(input real limit);
        int thresholds [16] = '{1, 2, 64, 168, 174, 188, 256, 288, 448, 511, 512, 513, 576, 836, 1022, 1023};
        foreach (thresholds[i])
            if (thresholds[i] - 512 > -limit && thresholds[i] - 512 < limit) begin
                convert(thresholds[i] - 512 - 0.02);
                convert(thresholds[i] - 512 + 0.02);
            end
    endtask

    task automatic convert_overrange();
        real beyond [6] = '{-1024.0, -547.0, -522.4, 522.4, 547.0, 1024.0};
        foreach (beyond[i])
            convert(beyond[i]);
    endtask

    initial begin
        // a sequencer that stops converting must still give a verdict
        fork
            begin
                #(3000 * 16 * PERIOD);
                check(1'b0, "the bench timed out, the sequencer stopped converting");
                $display("failures = %0d", failures);
                $finish;
            end
        join_none

        // Nominal words for a = 1 and an ideal model, once the model has set itself up at time 0
        #1;
        set_attenuation(1.0);
        #(2 * PERIOD + PERIOD / 2.0 - 1.0);
        rst_n = 1'b1;
        running = 1'b1;
        code_rule = EXACT;
        code_shift = 0;
        convert_centres(0, 1023, 1);
        convert_thresholds(512.0);
        convert_overrange();

        // Words scaled by a top-plate attenuation leave fractions, so the rounding is exercised
        set_attenuation(0.98383);
        code_rule = NEAR;
        convert_centres(10, 1013, 1);
        convert_thresholds(502.0);
        code_rule = FORMULA_ONLY;
        convert_overrange();

        // Offsets of -1.5 and +1.5 LSB, which round half up to -1 and +2, into both clamps
        set_attenuation(1.0);
        code_rule = EXACT;
        trim_offset = -24;
        code_shift = -1;
        convert_centres(0, 1023, 31);
        convert_centres(0, 3, 1);
        convert_overrange();
        trim_offset = 24;
        code_shift = 2;
        convert_centres(0, 1023, 31);
        convert_centres(1019, 1023, 1);
        convert_overrange();

        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
