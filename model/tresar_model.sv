`timescale 1ns/1ps

// Tresar as the sequencer RTL around the real-number analog half. One conversion a stimulus line, one record
// line a conversion. Run with +parameters=FILE +words=FILE +stimulus=FILE +record=FILE.
module tresar_model;

    localparam real PERIOD = 31.25;
    localparam real CONVERSION = 16 * PERIOD;

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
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
    real                vd = 0.0;
    real                vd_slope = 0.0;

    sar_sequencer sequencer (.*);

    sar_analog #(.PERIOD(PERIOD)) analog (
        .clk(clk),
        .sample(sample),
        .cmp_en(cmp_en),
        .dac_p(dac_p),
        .dac_n(dac_n),
        .vd(vd),
        .vd_slope(vd_slope),
        .decision(decision)
    );

    // rising edges at multiples of the period
    always #(PERIOD / 2.0) clk = ~clk;

    int    stimulus_fd;
    int    record_fd;
    int    count;
    int    movements;
    bit    listed_moves;
    int    started = 0;
    int    written = 0;

    function automatic string plusarg(input string name);
        string value;
        if (!$value$plusargs({name, "=%s"}, value))
            $fatal(1, "tresar_model: +%s=FILE is missing", name);
        return value;
    endfunction

    task automatic read_words(input string path);
        int fd;
        int word;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tresar_model: cannot open %s", path);
        for (int k = 1; k <= 12; k++) begin
            if ($fscanf(fd, "%d", word) != 1)
                $fatal(1, "tresar_model: %s ends before W%0d", path, k);
            trim_w[13*k - 1 -: 13] = word;
        end
        if ($fscanf(fd, "%d", word) != 1)
            $fatal(1, "tresar_model: %s ends before the offset word", path);
        trim_offset = word;
        $fclose(fd);
    endtask

    // Stimulus
    // Each input is applied as its conversion starts, two cycles ahead of the sampling instant. Changing it at
    // the sampling edge itself would race the analog model's sampling. A line holds the input and its slope at
    // the sampling instant and, where the header says so, the input's movement from there to each of the
    // twelve latch edges. Without them the input moves along its slope, which saves a ramp a third of its run
    // time in parsing.
    always @(posedge sample) begin
        if (started < count) begin
            real move;
            if ($fscanf(stimulus_fd, "%f %f", vd, vd_slope) != 2)
                $fatal(1, "tresar_model: stimulus ends after %0d of %0d conversions", started, count);
            for (int k = 1; k <= 12 && listed_moves; k++) begin
                if ($fscanf(stimulus_fd, "%f", move) != 1)
                    $fatal(1, "tresar_model: stimulus line %0d ends before movement %0d", started + 1, k);
                analog.input_move[k] = move;
            end
            started++;
        end
    end

    // Record
    always @(negedge clk) begin
        if (valid && rst_n) begin
            $fdisplay(record_fd, "%.12e %b %b", vd, raw, dout);
            written++;
            if (written == count) begin
                $fdisplay(record_fd, "metastable %0d", analog.metastable_count);
                $fdisplay(record_fd, "end");
                $fclose(record_fd);
                $finish;
            end
        end
    end

    task automatic write_capacitors(input string name, input int side);
        $fwrite(record_fd, "%s", name);
        for (int g = 1; g <= 11; g++)
            $fwrite(record_fd, " %.12e", analog.group_cap[side][g]);
        $fwrite(record_fd, "\n");
    endtask

    initial begin
        read_words(plusarg("words"));
        void'(plusarg("parameters"));

        stimulus_fd = $fopen(plusarg("stimulus"), "r");
        if (stimulus_fd == 0)
            $fatal(1, "tresar_model: cannot open the stimulus file");
        if ($fscanf(stimulus_fd, "conversions %d movements %d", count, movements) != 2 || count < 1
            || !(movements == 0 || movements == 12))
            $fatal(1, "tresar_model: the stimulus file does not start with its conversion and movement counts");
        listed_moves = movements == 12;
        analog.moves_listed = listed_moves;

        record_fd = $fopen(plusarg("record"), "w");
        if (record_fd == 0)
            $fatal(1, "tresar_model: cannot write the record file");

        wait (analog.configured);
        write_capacitors("group_cap_p", analog.P);
        write_capacitors("group_cap_n", analog.N);
        $fdisplay(record_fd, "dummy_cap_p %.12e", analog.dummy_cap[analog.P]);
        $fdisplay(record_fd, "dummy_cap_n %.12e", analog.dummy_cap[analog.N]);
        $fdisplay(record_fd, "total_p %.12e", analog.total_cap[analog.P]);
        $fdisplay(record_fd, "total_n %.12e", analog.total_cap[analog.N]);
        $fdisplay(record_fd, "conversions %0d", count);

        // release reset at a falling edge, so the next rising edge starts cycle 0
        #(2 * PERIOD + PERIOD / 2.0);
        rst_n = 1'b1;

        // a sequencer that stops putting out codes must not hang the run
        #((count + 4) * CONVERSION);
        $fatal(1, "tresar_model: %0d of %0d conversions came out", written, count);
    end

endmodule
