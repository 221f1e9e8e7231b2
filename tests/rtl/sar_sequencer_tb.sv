`timescale 1ns/1ps

// Sequencer around a behavioural DAC and an ideal comparator. Inputs and residues are in LSB (vref / 512)
// differential, and dac_p[k] switches group k+1 of the redundancy vector.
module sar_sequencer_tb;

    localparam real HALF_PERIOD = 15.625;
    localparam int GROUPS = 11;
    localparam int FALLING_GROUPS = 2;

    int units [1:GROUPS] = '{224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1};

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               decision = 1'b0;
    logic [12*13-1:0]   trim_w = '0;
    logic signed [10:0] trim_offset = '0;
    logic               sample;
    logic               cmp_en;
    logic [11:1]        dac_p;
    logic [11:1]        dac_n;
    logic [11:0]        raw;
    logic [9:0]         dout;
    logic               valid;

    sar_sequencer dut (.*);

    always #HALF_PERIOD clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Behavioural DAC
    // A side's top plate moves by a p / 512 of vref per group: down for a falling group whose ctl is high, up for
    // a lifted one. Only the difference reaches the comparator.
    real input_lsb = 0.0;
    real held_lsb = 0.0;
    real attenuation = 1.0;
    bit  forced = 1'b0;
    logic [11:0] forced_decisions = '0;
    int  forced_index = 0;

    function automatic real side_shift(input logic [11:1] ctl);
        real shift = 0.0;
        for (int k = 1; k <= GROUPS; k++)
            if (ctl[k])
                shift += (k <= FALLING_GROUPS) ? -units[k] : units[k];
        return shift;
    endfunction

    function automatic real residue();
        return held_lsb + attenuation * (side_shift(dac_p) - side_shift(dac_n));
    endfunction

    always @(negedge sample)
        held_lsb = input_lsb;

    // Ideal comparator
    // The latch fires at the falling edge and holds its decision through the rising edge that takes it. In
    // forced mode the decisions come from a pattern instead, one per cycle with cmp_en.
    always @(negedge clk) begin
        if (cmp_en) begin
            if (forced) begin
                decision <= forced_decisions[11 - forced_index];
                forced_index++;
            end else begin
                decision <= residue() > 0.0;
            end
        end
    end

    // Nominal words
    // Q9.4 words rounded half up, as tools/rtl/nominal_words.py writes them.
    function automatic int quantize(input real value);
        return $rtoi($floor(value * 16.0 + 0.5));
    endfunction

    task automatic load_words(input real a);
        for (int k = 1; k <= GROUPS; k++)
            trim_w[13*k - 1 -: 13] = quantize(2.0 * units[k] * a);
        trim_w[13*12 - 1 -: 13] = quantize(a);
        trim_offset = quantize(511.0 * (1.0 - a));
        attenuation = a;
    endtask

    // Conversion steps
    // Outputs are read 1 ns after the rising edge, once the sequencer's registers have settled. A conversion
    // starts at the edge where sample rises and is over 1 ns after the edge that starts cycle 15.
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic start_conversion();
        @(posedge sample);
        #1;
        forced_index = 0;
    endtask

    task automatic finish_conversion();
        do
            next_edge();
        while (!valid);
    endtask

    function automatic int ideal_code(input real x);
        int code = $rtoi($floor(x + 512.0));
        if (code < 0)
            return 0;
        if (code > 1023)
            return 1023;
        return code;
    endfunction

    // Side of every group
    // Each group k is checked one cycle after it switches: set on P for a falling group that saw P higher or a
    // lifted group that saw P lower, and on N otherwise. Every pattern below gives every group both decisions.
    task automatic check_sides(input logic [11:0] pattern);
        logic [11:1] expect_p = '0;
        logic [11:1] expect_n = '0;
        forced = 1'b1;
        forced_decisions = pattern;
        start_conversion();
        repeat (2) next_edge();
        for (int k = 1; k <= GROUPS; k++) begin
            bit p_higher = pattern[12 - k];
            bit on_p = (k <= FALLING_GROUPS) ? p_higher : !p_higher;
            next_edge();
            expect_p[k] = on_p;
            expect_n[k] = !on_p;
            check(dac_p === expect_p && dac_n === expect_n,
                  $sformatf("pattern %b, group %0d (%0d units) after decision %0d = %0b: dac_p %b dac_n %b, expected %b %b",
                            pattern, k, units[k], k, p_higher, dac_p, dac_n, expect_p, expect_n));
        end
        finish_conversion();
        check(raw === pattern, $sformatf("pattern %b came back as raw %b", pattern, raw));
        check(dac_p === '0 && dac_n === '0 && !sample,
              $sformatf("pattern %b, cycle 15: dac_p %b dac_n %b sample %b", pattern, dac_p, dac_n, sample));
        forced = 1'b0;
    endtask

    // Codes across the range
    // Inputs on a quarter-LSB grid offset by an eighth, so an ideal comparator never sees an exact tie.
    task automatic sweep_codes(input real a);
        int worst = 0;
        int misses = 0;
        real limit = 512.0 * a - 1.0;
        load_words(a);
        for (real x = -limit + 0.125; x < limit; x += 0.25) begin
            int error;
            input_lsb = x;
            start_conversion();
            finish_conversion();
            error = int'(dout) - ideal_code(x);
            if (error < 0)
                error = -error;
            if (error > worst)
                worst = error;
            if (error > 1) begin
                misses++;
                if (misses <= 5)
                    $display("a = %0.3f, x = %0.3f LSB: dout %0d, ideal %0d, raw %b", a, x, dout, ideal_code(x), raw);
            end
            if (!(dac_p === '0 && dac_n === '0 && !sample)) begin
                misses++;
                $display("a = %0.3f, x = %0.3f LSB: cycle 15 leaves dac_p %b dac_n %b sample %b", a, x, dac_p, dac_n,
                         sample);
            end
        end
        check(misses == 0, $sformatf("a = %0.3f: %0d conversions off by more than one code", a, misses));
        $display("a = %0.3f: codes within %0d of ideal for |x| < %0.2f LSB", a, worst, limit);
    endtask

    // Reset state
    task automatic check_reset(input string when);
        check(!sample && !cmp_en && dac_p === '0 && dac_n === '0 && raw === '0 && dout === '0 && !valid,
              $sformatf("%s: sample %b cmp_en %b dac_p %b dac_n %b raw %h dout %0d valid %b",
                        when, sample, cmp_en, dac_p, dac_n, raw, dout, valid));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        load_words(1.0);

        // rst_n starts low with no falling edge, so the first clock edge applies the reset
        next_edge();
        check_reset("power-on reset");
        repeat (3) next_edge();
        check_reset("reset held over clock edges");

        @(negedge clk);
        rst_n = 1'b1;
        next_edge();
        check(sample && !cmp_en, "first edge after reset does not start sampling");

        // Nominal words
        // The words for a = 0.985 must match the generator's.
        load_words(0.985);
        check(trim_w[12:0] == 13'd7060 && trim_w[25:13] == 13'd3972 && trim_w[13*12 - 1 -: 13] == 13'd16
              && trim_offset == 11'sd123, "words for a = 0.985 differ from tools/rtl/nominal_words.py");

        check_sides(12'b1111_1111_1111);
        check_sides(12'b0000_0000_0000);
        check_sides(12'b1010_1010_1010);
        check_sides(12'b0101_0101_0101);

        sweep_codes(1.0);
        sweep_codes(0.985);

        // Reset in the middle of a conversion, with groups switched on both sides
        input_lsb = 300.125;
        start_conversion();
        repeat (8) next_edge();
        check(dac_p !== '0 && dac_n !== '0, "no group switched on both sides before the reset");
        rst_n = 1'b0;
        #1;
        check_reset("asynchronous reset mid-conversion");
        @(negedge clk);
        rst_n = 1'b1;
        next_edge();
        check(sample, "first edge after the second reset does not start sampling");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sar_sequencer_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
