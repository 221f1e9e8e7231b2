`timescale 1ns/1ps

// Analog half of Tresar in real numbers: two bootstrapped samplers, two DAC sides of drawn MIM units with a
// top-plate parasitic, and a comparator with offset, noise and a decision time. All the work is done at the
// sampling instant and at the latch edges (clk falling with cmp_en high), where the bottom plates that moved
// since the last edge are taken in, together with the input's feedthrough across the open switches and the
// reference error. Parameters start ideal and are replaced by the file named with +parameters=FILE.
module sar_analog #(
    parameter real PERIOD = 31.25
) (
    input  logic        clk,
    input  logic        sample,
    input  logic        cmp_en,
    input  logic [11:1] dac_p,
    input  logic [11:1] dac_n,
    input  real         vd,
    input  real         vd_slope,
    output logic        decision
);

    localparam int GROUPS = 11;
    localparam int DECISIONS = 12;
    localparam int FALLING_GROUPS = 2;
    localparam int POINTS = 256;
    localparam real BOLTZMANN = 1.380649e-23;

    // $dist_normal returns an integer, so it draws in millionths of a sigma
    localparam int NORMAL_SCALE = 1000000;

    localparam int P = 0;
    localparam int N = 1;

    // tables against one variable
    localparam int CHARGE = 0;
    localparam int HOLD = 1;
    localparam int TRACK = 2;
    localparam int DECIDE_T0 = 3;
    localparam int DECIDE_TAU = 4;
    localparam int TABLES = 5;

    // random streams
    localparam int MISMATCH = 0;
    localparam int SAMPLING = 1;
    localparam int COMPARATOR = 2;
    localparam int METASTABLE = 3;
    localparam int STREAMS = 4;

    // Parameters, ideal by default
    real vref = 1.5;
    real vcm = 0.75;
    real temperature = 0.0;
    int  nominal_units [1:GROUPS] = '{224, 126, 71, 40, 22, 13, 7, 4, 2, 1, 1};
    int  units [2][1:GROUPS];
    int  dummy_units = 1;
    real unit_cap = 9.2e-15;
    real unit_sigma = 0.0;
    real parasitic_cap = 0.0;
    real comparator_offset = 0.0;
    real comparator_noise = 0.0;
    real decide_overdrive = 1.46e-3;
    real decide_window = 15.5e-9;
    real feedthrough = 0.0;
    real residue [1:GROUPS];
    real reference_error [1:DECISIONS];
    int  table_size [TABLES];
    real table_x [TABLES][POINTS];
    real table_y [TABLES][POINTS];
    int  seed [STREAMS];

    // Drawn capacitors and what follows from them
    real group_cap [2][1:GROUPS];
    real dummy_cap [2];
    real total_cap [2];
    real group_step [2][1:GROUPS];
    real sampled_noise [2];
    real sure_overdrive;

    // Conversion state
    // $dist_normal takes its seed only as a plain integer variable, so each stream has its own
    integer      mismatch_state;
    integer      sampling_state;
    integer      comparator_state;
    integer      metastable_state;
    real         top [2];
    logic [11:1] level [2];
    real         vref_cap [2];
    real         falling_cap [2];
    real         charge_error;
    realtime     sampled_at;
    int          latch_index;
    bit          reference_used = 1'b0;

    // Input movement since the sampling instant at each latch edge. An input that moves along its slope needs
    // none, and the top sets moves_listed and input_move with each conversion's input for one that does not.
    bit          moves_listed = 1'b0;
    real         input_move [1:DECISIONS];
    real         latch_delay [1:DECISIONS];
    bit          armed = 1'b0;
    bit          configured = 1'b0;
    int          metastable_count = 0;

    initial begin
        string path;
        for (int g = 1; g <= GROUPS; g++) begin
            units[P][g] = nominal_units[g];
            units[N][g] = nominal_units[g];
            residue[g] = 0.0;
        end
        for (int k = 1; k <= DECISIONS; k++) begin
            reference_error[k] = 0.0;
            input_move[k] = 0.0;
            latch_delay[k] = (k - 0.5) * PERIOD * 1.0e-9;
        end
        for (int table_index = 0; table_index < TABLES; table_index++) begin
            table_size[table_index] = 1;
            table_x[table_index][0] = 0.0;
            table_y[table_index][0] = 0.0;
        end
        for (int stream = 0; stream < STREAMS; stream++)
            seed[stream] = stream + 1;
        level[P] = '0;
        level[N] = '0;
        decision = 1'b0;
        if ($value$plusargs("parameters=%s", path))
            read_parameters(path);
        configure();
    end

    function real gaussian(input int stream);
        int draw;
        case (stream)
            MISMATCH:   draw = $dist_normal(mismatch_state, 0, NORMAL_SCALE);
            SAMPLING:   draw = $dist_normal(sampling_state, 0, NORMAL_SCALE);
            default:    draw = $dist_normal(comparator_state, 0, NORMAL_SCALE);
        endcase
        return real'(draw) / NORMAL_SCALE;
    endfunction

    // Table lookup
    // linear between points, held at the end values outside them
    function real interpolate(input int table_index, input real x);
        int low;
        int high;
        int middle;
        low = 0;
        high = table_size[table_index] - 1;
        if (high == 0 || x <= table_x[table_index][0])
            return table_y[table_index][0];
        if (x >= table_x[table_index][high])
            return table_y[table_index][high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (x < table_x[table_index][middle])
                high = middle;
            else
                low = middle;
        end
        return table_y[table_index][low] + (x - table_x[table_index][low])
               / (table_x[table_index][high] - table_x[table_index][low])
               * (table_y[table_index][high] - table_y[table_index][low]);
    endfunction

    // Unit mismatch
    // Every unit is drawn once from the mismatch stream, P side first, each side's dummy after its groups.
    function real draw_units(input int count);
        real sum;
        sum = 0.0;
        for (int unit_index = 0; unit_index < count; unit_index++)
            sum += unit_cap * (1.0 + unit_sigma * gaussian(MISMATCH));
        return sum;
    endfunction

    // Decision time
    // A latch input above sure_overdrive decides within the window at any common mode. Between two table points
    // the exponent (t0 - window) / tau is a ratio of linear functions and so monotonic, which puts the largest
    // metastable input at a table point.
    function real largest_metastable_input();
        real largest;
        real t0;
        real tau;
        largest = 0.0;
        for (int i = 0; i < table_size[DECIDE_T0]; i++) begin
            t0 = table_y[DECIDE_T0][i];
            tau = table_y[DECIDE_TAU][i];
            if (tau > 0.0) begin
                if (decide_overdrive * $exp((t0 - decide_window) / tau) > largest)
                    largest = decide_overdrive * $exp((t0 - decide_window) / tau);
            end else if (t0 >= decide_window) begin
                largest = 1.0e30;
            end
        end
        return largest;
    endfunction

    task configure();
        mismatch_state = seed[MISMATCH];
        sampling_state = seed[SAMPLING];
        comparator_state = seed[COMPARATOR];
        metastable_state = seed[METASTABLE];
        for (int side = P; side <= N; side++) begin
            total_cap[side] = 0.0;
            for (int g = 1; g <= GROUPS; g++) begin
                group_cap[side][g] = draw_units(units[side][g]);
                total_cap[side] += group_cap[side][g];
            end
            dummy_cap[side] = draw_units(dummy_units);
            total_cap[side] += dummy_cap[side];

            // falling groups move their top plate down, lifted groups up
            for (int g = 1; g <= GROUPS; g++)
                group_step[side][g] = (g <= FALLING_GROUPS ? -vref : vref) * group_cap[side][g]
                                      / (total_cap[side] + parasitic_cap);
            sampled_noise[side] = $sqrt(BOLTZMANN * temperature / (total_cap[side] + parasitic_cap));
            falling_cap[side] = capacitance_at_vref(side, '0);
        end
        sure_overdrive = largest_metastable_input();
        for (int k = 1; k <= DECISIONS; k++)
            if (reference_error[k] != 0.0)
                reference_used = 1'b1;
        metastable_count = 0;
        configured = 1'b1;
    endtask

    // Sampling
    // The top plates take the held inputs with the bottom plates wherever they are, and every later move of a
    // bottom plate adds its step.
    function real held_input(input int side, input real v_in, input real slope);
        return v_in - interpolate(TRACK, v_in) * slope + interpolate(HOLD, v_in)
               + sampled_noise[side] * gaussian(SAMPLING);
    endfunction

    always @(posedge sample)
        armed = 1'b1;

    always @(negedge sample) begin
        if (armed) begin
            if (!configured)
                $fatal(1, "sar_analog: sampling before the capacitors are drawn");
            if ((^dac_p ^ ^dac_n) === 1'bx)
                $fatal(1, "sar_analog: unknown DAC control at the sampling instant");
            armed = 1'b0;
            top[P] = held_input(P, vcm + vd / 2.0, vd_slope / 2.0);
            top[N] = held_input(N, vcm - vd / 2.0, -vd_slope / 2.0);
            level[P] = dac_p;
            level[N] = dac_n;
            charge_error = interpolate(CHARGE, top[P] - top[N]);
            sampled_at = $realtime;
            latch_index = 0;
            if (reference_used) begin
                vref_cap[P] = dac_p == '0 ? falling_cap[P] : capacitance_at_vref(P, dac_p);
                vref_cap[N] = dac_n == '0 ? falling_cap[N] : capacitance_at_vref(N, dac_n);
            end
        end
    end

    // Reference
    // Falling groups sit at vref until they are switched, lifted groups from then on, and the dummy never.
    function real capacitance_at_vref(input int side, input logic [11:1] ctl);
        real sum;
        sum = 0.0;
        for (int g = 1; g <= GROUPS; g++)
            if (ctl[g] == (g > FALLING_GROUPS))
                sum += group_cap[side][g];
        return sum;
    endfunction

    // DAC
    // A group that moved since the last latch edge is still short of its step by its residue, and earlier moves
    // have settled. Normally exactly one group has moved, and a table indexed by the changed bits names it,
    // because Icarus runs that far faster than a loop, a case or $clog2.
    int moved_group [2048];

    initial begin
        for (int changed = 0; changed < 2048; changed++)
            moved_group[changed] = -1;
        moved_group[0] = 0;
        for (int g = 1; g <= GROUPS; g++)
            moved_group[1 << (g - 1)] = g;
    end

    function real move_groups(input int side, input logic [11:1] ctl);
        logic [11:1] changed;
        real shortfall;
        int g;
        changed = ctl ^ level[side];
        level[side] = ctl;
        shortfall = 0.0;
        g = moved_group[changed];
        if (g > 0) begin
            if (ctl[g]) begin
                top[side] += group_step[side][g];
                shortfall = residue[g] * group_step[side][g];
            end else begin
                top[side] -= group_step[side][g];
            end
            if (!reference_used)
                ;
            else if (ctl[g] == (g > FALLING_GROUPS))
                vref_cap[side] += group_cap[side][g];
            else
                vref_cap[side] -= group_cap[side][g];
        end else if (g < 0) begin
            for (g = 1; g <= GROUPS; g++)
                if (changed[g]) begin
                    if (ctl[g]) begin
                        top[side] += group_step[side][g];
                        shortfall += residue[g] * group_step[side][g];
                    end else begin
                        top[side] -= group_step[side][g];
                    end
                end
            if (reference_used)
                vref_cap[side] = capacitance_at_vref(side, ctl);
        end
        return top[side] - shortfall;
    endfunction

    // Comparator
    // The latch fires at the falling edge and its SR latch holds the result until the next one, so the rising
    // edge that takes the decision always sees a stable level.
    always @(negedge clk) begin
        if (cmp_en) begin
            real seen_p;
            real seen_n;
            real v;
            real magnitude;
            real common_mode;
            real move;
            real elapsed;
            bit  metastable;

            if ((^dac_p ^ ^dac_n) === 1'bx)
                $fatal(1, "sar_analog: unknown DAC control at a latch edge");
            seen_p = dac_p == level[P] ? top[P] : move_groups(P, dac_p);
            seen_n = dac_n == level[N] ? top[N] : move_groups(N, dac_n);

            // The input movements are taken (k - 1/2) periods after the sampling instant. The first and the
            // last latch edge of a conversion are checked against that, and one falling edge a period lies
            // between them.
            latch_index++;
            if (latch_index == 1 || latch_index == DECISIONS) begin
                elapsed = $realtime - sampled_at - latch_delay[latch_index] * 1.0e9;
                if (elapsed > 0.001 || elapsed < -0.001)
                    $fatal(1, "sar_analog: latch edge %0d falls %.3f ns off its time after the sampling instant",
                           latch_index, elapsed);
            end else if (latch_index > DECISIONS) begin
                $fatal(1, "sar_analog: latch edge %0d after one sampling instant", latch_index);
            end

            // Feedthrough of the input across the open switches
            if (feedthrough != 0.0) begin
                move = moves_listed ? input_move[latch_index] : vd_slope * latch_delay[latch_index];
                seen_p += feedthrough * move / 2.0;
                seen_n -= feedthrough * move / 2.0;
            end

            if (reference_used) begin
                seen_p += reference_error[latch_index] * vref_cap[P] / (total_cap[P] + parasitic_cap);
                seen_n += reference_error[latch_index] * vref_cap[N] / (total_cap[N] + parasitic_cap);
            end

            v = seen_p - seen_n + charge_error + comparator_offset + comparator_noise * gaussian(COMPARATOR);
            magnitude = v < 0.0 ? -v : v;

            metastable = 1'b0;
            if (magnitude == 0.0) begin
                metastable = 1'b1;
            end else if (magnitude <= sure_overdrive) begin
                common_mode = (seen_p + seen_n) / 2.0;
                metastable = interpolate(DECIDE_T0, common_mode)
                             + interpolate(DECIDE_TAU, common_mode) * $ln(decide_overdrive / magnitude)
                             > decide_window;
            end

            if (metastable) begin
                metastable_count++;
                decision = $dist_uniform(metastable_state, 0, 1) == 1;
            end else begin
                decision = v > 0.0;
            end
        end
    end

    // Parameter file
    // One parameter a line: its name, the count of values and the values. Every name must appear exactly once,
    // and the two columns of a table must have the same length with x rising.
    localparam int KEYS = 29;
    string key_names [KEYS] = '{
        "vref", "vcm", "temperature", "units_p", "units_n", "dummy_units", "unit_cap", "unit_sigma",
        "parasitic_cap", "comparator_offset", "comparator_noise", "charge_vd", "charge_error", "hold_v",
        "hold_step", "track_v", "track_tau", "decide_cm", "decide_t0", "decide_tau", "decide_overdrive",
        "decide_window", "residue", "seed_mismatch", "seed_sampling", "seed_comparator", "seed_metastable",
        "feedthrough", "reference_error"
    };
    string table_names [TABLES] = '{"charge", "hold", "track", "decide_t0", "decide_tau"};
    real values [POINTS];
    int  column_count [TABLES][2];

    function real single(input string key, input int count);
        if (count != 1)
            $fatal(1, "sar_analog: %s has %0d values, expected 1", key, count);
        return values[0];
    endfunction

    task per_group(input string key, input int count);
        if (count != GROUPS)
            $fatal(1, "sar_analog: %s has %0d values, expected %0d", key, count, GROUPS);
    endtask

    task set_column(input int table_index, input bit is_x, input int count);
        column_count[table_index][is_x] = count;
        table_size[table_index] = count;
        for (int i = 0; i < count; i++)
            if (is_x)
                table_x[table_index][i] = values[i];
            else
                table_y[table_index][i] = values[i];
    endtask

    task read_parameters(input string path);
        int fd;
        int count;
        int index;
        string key;
        bit seen [KEYS];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sar_analog: cannot open parameter file %s", path);
        for (int i = 0; i < KEYS; i++)
            seen[i] = 1'b0;

        while ($fscanf(fd, "%s %d", key, count) == 2) begin
            index = -1;
            for (int i = 0; i < KEYS; i++)
                if (key == key_names[i])
                    index = i;
            if (index < 0)
                $fatal(1, "sar_analog: unknown parameter %s in %s", key, path);
            if (seen[index])
                $fatal(1, "sar_analog: %s given twice in %s", key, path);
            seen[index] = 1'b1;
            if (count < 1 || count > POINTS)
                $fatal(1, "sar_analog: %s has %0d values, expected 1 to %0d", key, count, POINTS);
            for (int i = 0; i < count; i++)
                if ($fscanf(fd, "%f", values[i]) != 1)
                    $fatal(1, "sar_analog: %s in %s ends after %0d of %0d values", key, path, i, count);

            case (index)
                0:  vref = single(key, count);
                1:  vcm = single(key, count);
                2:  temperature = single(key, count);
                3, 4: begin
                    per_group(key, count);
                    for (int g = 1; g <= GROUPS; g++)
                        units[index == 3 ? P : N][g] = $rtoi(values[g - 1]);
                end
                5:  dummy_units = $rtoi(single(key, count));
                6:  unit_cap = single(key, count);
                7:  unit_sigma = single(key, count);
                8:  parasitic_cap = single(key, count);
                9:  comparator_offset = single(key, count);
                10: comparator_noise = single(key, count);
                11: set_column(CHARGE, 1'b1, count);
                12: set_column(CHARGE, 1'b0, count);
                13: set_column(HOLD, 1'b1, count);
                14: set_column(HOLD, 1'b0, count);
                15: set_column(TRACK, 1'b1, count);
                16: set_column(TRACK, 1'b0, count);
                17: begin
                    set_column(DECIDE_T0, 1'b1, count);
                    set_column(DECIDE_TAU, 1'b1, count);
                end
                18: set_column(DECIDE_T0, 1'b0, count);
                19: set_column(DECIDE_TAU, 1'b0, count);
                20: decide_overdrive = single(key, count);
                21: decide_window = single(key, count);
                22: begin
                    per_group(key, count);
                    for (int g = 1; g <= GROUPS; g++)
                        residue[g] = values[g - 1];
                end
                23: seed[MISMATCH] = $rtoi(single(key, count));
                24: seed[SAMPLING] = $rtoi(single(key, count));
                25: seed[COMPARATOR] = $rtoi(single(key, count));
                26: seed[METASTABLE] = $rtoi(single(key, count));
                27: feedthrough = single(key, count);
                28: begin
                    if (count != DECISIONS)
                        $fatal(1, "sar_analog: %s has %0d values, expected %0d", key, count, DECISIONS);
                    for (int k = 1; k <= DECISIONS; k++)
                        reference_error[k] = values[k - 1];
                end
            endcase
        end
        if (!$feof(fd))
            $fatal(1, "sar_analog: unreadable text in %s after %s", path, key);
        $fclose(fd);

        for (int i = 0; i < KEYS; i++)
            if (!seen[i])
                $fatal(1, "sar_analog: %s missing from %s", key_names[i], path);

        for (int table_index = 0; table_index < TABLES; table_index++) begin
            if (column_count[table_index][0] != column_count[table_index][1])
                $fatal(1, "sar_analog: table %s in %s has %0d x and %0d y values", table_names[table_index], path,
                       column_count[table_index][1], column_count[table_index][0]);
            for (int i = 1; i < table_size[table_index]; i++)
                if (!(table_x[table_index][i] > table_x[table_index][i - 1]))
                    $fatal(1, "sar_analog: table %s in %s does not rise in x at point %0d", table_names[table_index],
                           path, i);
        end
    endtask

endmodule
