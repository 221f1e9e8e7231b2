`timescale 1ns/1ps

// Reset test: counts output bits that are x or z during reset and over the conversions after it.
module sar_sequencer_reset_tb;

    localparam real HALF_PERIOD = 15.625;
    localparam int OUTPUT_BITS = 58;
    localparam int RESET_CYCLES = 5;
    localparam int CONVERSIONS_AFTER_POWER_UP = 3;
    localparam int CONVERSIONS_AFTER_SECOND_RESET = 2;

    // Three sequencers share clk and rst_n. While rst_n is low the host drives the inputs of the first, leaves
    // the second's at x and the third's floating. It drives all of them from the release on.
    localparam int INSTANCES = 3;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [INSTANCES*OUTPUT_BITS-1:0] outputs;
    int valid_pulses [INSTANCES];

    always #HALF_PERIOD clk = ~clk;

    for (genvar i = 0; i < INSTANCES; i++) begin : sequencer
        localparam logic UNDRIVEN = i == 1 ? 1'bx : 1'bz;

        logic               decision;
        logic [12*13-1:0]   trim_w;
        logic signed [10:0] trim_offset;
        logic               sample;
        logic               cmp_en;
        logic [11:1]        dac_p;
        logic [11:1]        dac_n;
        logic [11:0]        raw;
        logic [9:0]         dout;
        logic               valid;

        sar_sequencer dut (.*);

        assign outputs[OUTPUT_BITS*i +: OUTPUT_BITS] = {sample, cmp_en, dac_p, dac_n, raw, dout, valid};

        // Nominal words for a = 1 (Q9.4)
        int units [1:11] = '{224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1};

        task automatic drive_inputs();
            for (int k = 1; k <= 11; k++)
                trim_w[13*k - 1 -: 13] = 13'(32 * units[k]);
            trim_w[13*12 - 1 -: 13] = 13'd16;
            trim_offset = '0;
            decision = 1'b0;
        endtask

        task automatic leave_inputs();
            if (i == 0) begin
                drive_inputs();
            end else begin
                decision = UNDRIVEN;
                trim_w = {$bits(trim_w){UNDRIVEN}};
                trim_offset = {$bits(trim_offset){UNDRIVEN}};
            end
        endtask

        initial leave_inputs();

        always @(negedge rst_n)
            leave_inputs();

        always @(posedge rst_n)
            drive_inputs();

        // Comparator stand-in
        // The latch fires at the falling edge while cmp_en is high and holds its decision until the next one.
        // The decisions come from a fixed LFSR, so every conversion switches groups on both sides.
        logic [15:0] lfsr = 16'hace1;

        always @(negedge clk) begin
            if (rst_n === 1'b1 && cmp_en === 1'b1) begin
                decision <= lfsr[0];
                lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            end
        end

        always @(posedge valid)
            valid_pulses[i]++;
    end

    int unknown_outputs = 0;

    task automatic checkpoint(input string when);
        for (int i = 0; i < INSTANCES; i++) begin
            logic [OUTPUT_BITS-1:0] word = outputs[OUTPUT_BITS*i +: OUTPUT_BITS];
            int count = 0;
            for (int b = 0; b < OUTPUT_BITS; b++)
                if ($isunknown(word[b]))
                    count++;
            unknown_outputs += count;
            if (count != 0)
                $display("instance %0d, %s at %0t: %0d unknown output bits {sample, cmp_en, dac_p, dac_n, raw, dout, valid} = %b",
                         i, when, $time, count, word);
        end
    endtask

    // Outputs are read 1 ns after each rising edge and at each falling edge
    task automatic run_cycles(input int cycles, input string phase);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            #1;
            checkpoint($sformatf("%s, rising edge %0d", phase, cycle));
            @(negedge clk);
            checkpoint($sformatf("%s, falling edge %0d", phase, cycle));
        end
    endtask

    // rst_n goes from x to 0 with the clock running, so the asynchronous reset acts before the first rising
    // edge. A rst_n that starts at 0 gives Icarus no negedge and would leave the reset to the first clock edge.
    initial begin
        $timeformat(-9, 3, " ns", 0);
        #1;
        rst_n = 1'b0;
        #1;
        checkpoint("power-on reset, before the first clock edge");
        run_cycles(RESET_CYCLES, "power-on reset");
        rst_n = 1'b1;
        run_cycles(16 * CONVERSIONS_AFTER_POWER_UP, "after power-on reset");

        // Second reset, asserted between edges in the middle of a conversion
        run_cycles(7, "before the second reset");
        #5;
        rst_n = 1'b0;
        #1;
        checkpoint("second reset, as asserted");
        run_cycles(2, "second reset");
        rst_n = 1'b1;
        run_cycles(16 * CONVERSIONS_AFTER_SECOND_RESET, "after the second reset");

        // A run that finished fewer conversions measured less than it claims
        for (int i = 0; i < INSTANCES; i++)
            if (valid_pulses[i] != CONVERSIONS_AFTER_POWER_UP + CONVERSIONS_AFTER_SECOND_RESET)
                $fatal(1, "sar_sequencer_reset_tb: instance %0d gave %0d valid pulses instead of %0d", i,
                       valid_pulses[i], CONVERSIONS_AFTER_POWER_UP + CONVERSIONS_AFTER_SECOND_RESET);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
