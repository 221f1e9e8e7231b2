`timescale 1ns/1ps

// Sequencer of the Tresar SAR ADC. A free-running counter steps a 16-cycle conversion: two cycles of sampling,
// then twelve comparator decisions, each of the first eleven switching one DAC group so that the gap between the
// sides closes by its weight. The groups on dac_p[1] and dac_p[2] (224 and 126 units) start at vref and pull the
// higher side down, and those on dac_p[3] to dac_p[11] start at ground and lift the lower side. The raw word is registered in cycle 14 and weighted by
// the trim words on the pins, so the rounded and clamped code and its valid pulse come out in cycle 15, while every
// bottom plate returns to its start level.
module sar_sequencer (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                decision,
    input  logic [12*13-1:0]    trim_w,
    input  logic signed [10:0]  trim_offset,
    output logic                sample,
    output logic                cmp_en,
    output logic [11:1]         dac_p,
    output logic [11:1]         dac_n,
    output logic [11:0]         raw,
    output logic [9:0]          dout,
    output logic                valid
);

    localparam logic [3:0] FIRST_DECISION = 4'd2;
    localparam logic [3:0] LAST_DECISION = 4'd13;
    localparam logic [3:0] RAW_CYCLE = 4'd14;
    localparam logic [3:0] OUTPUT_CYCLE = 4'd15;

    // Groups that fall from vref. dac_p[k] drives group k+1 of the redundancy vector.
    localparam logic [11:1] FALLING = 11'b000_0000_0011;

    logic [3:0]  cycle;
    logic [3:0]  next_cycle;
    logic [10:0] decisions;
    logic [11:1] group;
    logic [11:1] p_side;
    logic        switching;

    assign next_cycle = cycle + 4'd1;

    // group k is switched at the edge that starts cycle k + 2
    assign switching = next_cycle > FIRST_DECISION && next_cycle <= LAST_DECISION;
    assign group = switching ? 11'b1 << (next_cycle - 4'd3) : '0;

    // falling groups switch on the higher side, lifted groups on the lower side
    assign p_side = decision ? FALLING : ~FALLING;

    // Weighted sum
    logic signed [18:0] offset;
    logic signed [18:0] total;
    logic signed [18:0] rounded;

    assign offset = trim_offset;

    always_comb begin
        total = offset;
        for (int k = 1; k <= 12; k++)
            if (raw[12 - k])
                total = total + {6'd0, trim_w[13*k - 1 -: 13]};
        rounded = (total + 19'sd8) >>> 4;
    end

    // Conversion steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // the reset state stands for cycle 15, so the first edge after release starts cycle 0
            cycle     <= OUTPUT_CYCLE;
            sample    <= 1'b0;
            cmp_en    <= 1'b0;
            dac_p     <= '0;
            dac_n     <= '0;
            decisions <= '0;
            raw       <= '0;
            dout      <= '0;
            valid     <= 1'b0;
        end else begin
            cycle  <= next_cycle;
            sample <= next_cycle < FIRST_DECISION;
            cmp_en <= next_cycle >= FIRST_DECISION && next_cycle <= LAST_DECISION;
            valid  <= next_cycle == OUTPUT_CYCLE;

            if (switching) begin
                decisions <= {decisions[9:0], decision};
                dac_p     <= dac_p | (group & p_side);
                dac_n     <= dac_n | (group & ~p_side);
            end

            if (next_cycle == RAW_CYCLE)
                raw <= {decisions, decision};

            if (next_cycle == OUTPUT_CYCLE) begin
                dac_p <= '0;
                dac_n <= '0;
                if (rounded < 0)
                    dout <= '0;
                else if (rounded > 19'sd1023)
                    dout <= 10'd1023;
                else
                    dout <= rounded[9:0];
            end
        end
    end

endmodule
