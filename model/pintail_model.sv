`timescale 1ns/1ps
// Real-number model of one pintail-mic channel. Each ring's frequency follows the transfer curve
// simulated on the transistor core at the corner, through the core's first-order lag, and its
// phase is the integral of that frequency with the front end's and the ring's own noise at its
// input. The samplers see each ring one level-shifter delay late, at the clock generator's
// non-uniform edges for the chosen code, and the logic's own RTL decodes and decimates the words.
module pintail_model;

    localparam real FULL_SCALE = 0.25;          // V peak differential at the pins
    localparam int  CURVE_TERMS = 6;
    localparam int  EDGES = 8;
    localparam int  FLICKER_POLES = 17;         // one a octave from 2 Hz
    localparam real FLICKER_LOWEST = 2.0;
    localparam real PI = 3.14159265358979;

    // corner parameters, read from the file named by +parameters=
    real period_ns;
    real edge_ns [EDGES];                       // rising clk_ss edges after each rising mclk
    real clock_high_ns;
    real d8_delay_ns;
    real curve_hz [2][CURVE_TERMS];             // ring frequency over x = v / FULL_SCALE, p then n
    real lag_ns [2];
    real readout_delay_ns [2];
    real white_v2_hz, flicker_v2, bias_v2_hz, bias_corner_hz;

    // stimulus
    real    amplitude_v, tone_hz;
    string  table_name, output_name, parameter_name;
    real    table_ns [$];
    real    table_v [$];
    integer periods, seed;

    // ring state
    real    phase [2];
    real    frequency [2];
    real    last_ns [2];
    real    white [2];
    real    flicker [2][FLICKER_POLES];
    real    flicker_age_ns [2][FLICKER_POLES];
    real    bias [2];
    integer seed_white_p, seed_flicker_p, seed_bias_p, seed_white_n, seed_flicker_n, seed_bias_n;

    // pins of the logic
    logic        clk_ss = 1'b0, mclk = 1'b0, d8 = 1'b0, rst_n = 1'b0, test_en = 1'b0;
    logic [5:0]  seen_p, seen_n, word_p = '0, word_n = '0;
    logic [15:0] dout;
    logic        dout_strobe, test_sdo;
    real         ring_phase_p, ring_phase_n;

    ring_readout readout_p (.rst_n(rst_n), .phase(ring_phase_p), .word(seen_p));
    ring_readout readout_n (.rst_n(rst_n), .phase(ring_phase_n), .word(seen_n));

    // the samplers
    always @(posedge clk_ss) begin
        word_p <= seen_p;
        word_n <= seen_n;
    end

    pintail_logic logic_top (.clk_ss(clk_ss), .mclk(mclk), .rst_n(rst_n), .d8(d8), .test_en(test_en),
                             .word_p(word_p), .word_n(word_n), .dout(dout), .dout_strobe(dout_strobe),
                             .test_sdo(test_sdo));

    // Unit normal draws, one seed for each source of each ring. $dist_normal takes a plain
    // variable as its seed, not an array element.
    function automatic real draw(input integer ring, input integer source);
        integer value;
        case (3 * ring + source)
            0: value = $dist_normal(seed_white_p, 0, 1000000);
            1: value = $dist_normal(seed_flicker_p, 0, 1000000);
            2: value = $dist_normal(seed_bias_p, 0, 1000000);
            3: value = $dist_normal(seed_white_n, 0, 1000000);
            4: value = $dist_normal(seed_flicker_n, 0, 1000000);
            default: value = $dist_normal(seed_bias_n, 0, 1000000);
        endcase
        return value * 1.0e-6;
    endfunction

    // input at the pins
    function automatic real input_at(input real time_ns);
        integer low, high, middle;
        if (table_ns.size() == 0)
            return amplitude_v * $sin(2.0 * PI * tone_hz * time_ns * 1.0e-9);
        if (time_ns <= table_ns[0]) return table_v[0];
        if (time_ns >= table_ns[table_ns.size() - 1]) return table_v[table_v.size() - 1];
        low = 0;
        high = table_ns.size() - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_ns[middle] <= time_ns) low = middle; else high = middle;
        end
        return table_v[low] + (table_v[high] - table_v[low]) * (time_ns - table_ns[low]) / (table_ns[high] - table_ns[low]);
    endfunction

    function automatic real curve(input integer ring, input real volts);
        real x, sum;
        x = volts / FULL_SCALE;
        sum = 0.0;
        for (int k = CURVE_TERMS - 1; k >= 0; k--) sum = sum * x + curve_hz[ring][k];
        return sum;
    endfunction

    // Input noise of one ring over the next step_ns. D is the difference of the two rings, so each
    // ring carries its own half's noise at twice the differential density. White noise held over
    // a step of length dt needs variance S / (2 dt); flicker is a sum of one-pole processes an
    // octave apart, each of variance b ln 2, which gives b / f between its end poles; the bias
    // noise is one pole at the corner of the pseudo-resistors with the input capacitance.
    function automatic real noise(input integer ring, input real step_ns);
        real sum, tau_ns, rho, variance;
        sum = draw(ring, 0) * $sqrt(2.0 * white_v2_hz / (2.0 * step_ns * 1.0e-9));
        for (int j = 0; j < FLICKER_POLES; j++) begin
            tau_ns = 1.0e9 / (2.0 * PI * FLICKER_LOWEST * (2.0 ** j));
            flicker_age_ns[ring][j] = flicker_age_ns[ring][j] + step_ns;
            if (flicker_age_ns[ring][j] >= 0.1 * tau_ns) begin
                rho = $exp(-flicker_age_ns[ring][j] / tau_ns);
                flicker[ring][j] = flicker[ring][j] * rho
                                   + draw(ring, 1) * $sqrt(2.0 * flicker_v2 * $ln(2.0) * (1.0 - rho * rho));
                flicker_age_ns[ring][j] = 0.0;
            end
            sum = sum + flicker[ring][j];
        end
        tau_ns = 1.0e9 / (2.0 * PI * bias_corner_hz);
        variance = 2.0 * bias_v2_hz * PI * bias_corner_hz / 2.0;
        rho = $exp(-step_ns / tau_ns);
        bias[ring] = bias[ring] * rho + draw(ring, 2) * $sqrt(variance * (1.0 - rho * rho));
        return sum + bias[ring];
    endfunction

    // Phase of one ring up to time_ns: the frequency relaxes toward the curve with the core's lag,
    // and the phase takes the exact integral of that exponential over the step.
    task automatic advance(input integer ring, input real time_ns);
        real step_ns, target, settled;
        step_ns = time_ns - last_ns[ring];
        if (step_ns <= 0.0) return;
        target = curve(ring, input_at(last_ns[ring] + step_ns / 2.0) + noise(ring, step_ns));
        settled = $exp(-step_ns / lag_ns[ring]);
        phase[ring] = phase[ring] + 1.0e-9 * (target * step_ns + (frequency[ring] - target) * lag_ns[ring] * (1.0 - settled));
        frequency[ring] = target + (frequency[ring] - target) * settled;
        last_ns[ring] = time_ns;
    endtask

    function automatic real gap_after(input integer k);
        return (k == EDGES - 1) ? edge_ns[0] + period_ns - edge_ns[k] : edge_ns[k + 1] - edge_ns[k];
    endfunction

    task automatic read_parameters();
        integer file, found, index;
        string  key;
        real    value;
        file = $fopen(parameter_name, "r");
        if (file == 0) $fatal(1, "no parameter file %s", parameter_name);
        found = 0;
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %d %f\n", key, index, value) == 3) begin
                found = found + 1;
                if (key == "period_ns") period_ns = value;
                else if (key == "edge_ns") edge_ns[index] = value;
                else if (key == "clock_high_ns") clock_high_ns = value;
                else if (key == "d8_delay_ns") d8_delay_ns = value;
                else if (key == "curve_p_hz") curve_hz[0][index] = value;
                else if (key == "curve_n_hz") curve_hz[1][index] = value;
                else if (key == "lag_ns") lag_ns[index] = value;
                else if (key == "readout_delay_ns") readout_delay_ns[index] = value;
                else if (key == "white_v2_hz") white_v2_hz = value;
                else if (key == "flicker_v2") flicker_v2 = value;
                else if (key == "bias_v2_hz") bias_v2_hz = value;
                else if (key == "bias_corner_hz") bias_corner_hz = value;
                else $fatal(1, "unknown parameter %s", key);
            end else begin
                $fatal(1, "garbled line in %s", parameter_name);
            end
        end
        $fclose(file);
        if (found != 2 * CURVE_TERMS + EDGES + 11) $fatal(1, "%0d parameters in %s", found, parameter_name);
    endtask

    task automatic read_table();
        integer file;
        real    time_ns, volts;
        file = $fopen(table_name, "r");
        if (file == 0) $fatal(1, "no input table %s", table_name);
        while (!$feof(file))
            if ($fscanf(file, "%f %f\n", time_ns, volts) == 2) begin
                table_ns.push_back(time_ns);
                table_v.push_back(volts);
            end else $fatal(1, "garbled line in %s", table_name);
        $fclose(file);
        if (table_ns.size() < 2) $fatal(1, "input table %s is too short", table_name);
    endtask

    // tap d8, a delayed copy of mclk
    always @(mclk) d8 <= #(d8_delay_ns) mclk;

    integer output_file;
    real    release_ns;

    initial begin
        real amplitude_dbfs, edge_time;
        integer gap_edge;

        if (!$value$plusargs("parameters=%s", parameter_name)) $fatal(1, "+parameters= is missing");
        if (!$value$plusargs("output=%s", output_name)) $fatal(1, "+output= is missing");
        if (!$value$plusargs("periods=%d", periods)) $fatal(1, "+periods= is missing");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_parameters();
        if ($value$plusargs("table=%s", table_name)) begin
            read_table();
        end else begin
            if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) $fatal(1, "+amplitude_dbfs= is missing");
            if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "+tone_hz= is missing");
            amplitude_v = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
        end

        // each noise source of each ring has a seed of its own
        seed_white_p   = seed * 8 + 1;
        seed_flicker_p = seed * 8 + 2;
        seed_bias_p    = seed * 8 + 3;
        seed_white_n   = seed * 8 + 4;
        seed_flicker_n = seed * 8 + 5;
        seed_bias_n    = seed * 8 + 6;

        // rings start at rest with stationary noise, at different phases
        for (int ring = 0; ring < 2; ring++) begin
            phase[ring] = 0.37 * ring;
            frequency[ring] = curve(ring, input_at(0.0));
            last_ns[ring] = -readout_delay_ns[ring];
            for (int j = 0; j < FLICKER_POLES; j++) begin
                flicker[ring][j] = draw(ring, 1) * $sqrt(2.0 * flicker_v2 * $ln(2.0));
                flicker_age_ns[ring][j] = 0.0;
            end
            bias[ring] = draw(ring, 2) * $sqrt(2.0 * bias_v2_hz * PI * bias_corner_hz / 2.0);
        end

        // Reset is released 30 ns after the edge that opens the long gap, as in the channel bench.
        gap_edge = 0;
        for (int k = 1; k < EDGES; k++)
            if (gap_after(k) > gap_after(gap_edge)) gap_edge = k;
        release_ns = 2.0 * period_ns + edge_ns[gap_edge] + 30.0;

        output_file = $fopen(output_name, "w");
        if (output_file == 0) $fatal(1, "can't write %s", output_name);

        for (int cycle = 0; cycle < periods; cycle++)
            for (int k = 0; k < EDGES; k++) begin
                edge_time = cycle * period_ns + edge_ns[k];
                if (!rst_n && release_ns < edge_time - 0.001) begin
                    #(release_ns - $realtime);
                    rst_n = 1'b1;
                end
                #(edge_time - 0.001 - $realtime);
                for (int ring = 0; ring < 2; ring++) advance(ring, edge_time - readout_delay_ns[ring]);
                ring_phase_p = phase[0];
                ring_phase_n = phase[1];
                #0.001 clk_ss = 1'b1;
                #(clock_high_ns) clk_ss = 1'b0;
            end
        $fclose(output_file);
        $finish;
    end

    // mclk, and dout read at each rising edge after the logic has seen its first strobe
    // Each edge is placed from time zero, because a fixed delay of half a period rounded to the
    // time precision drifts against the sampling edges by tens of ns over a record.
    initial begin
        #0.002;
        for (int cycle = 0; ; cycle++) begin
            #(cycle * period_ns + 0.002 - $realtime) mclk = 1'b1;
            #(cycle * period_ns + period_ns / 2.0 + 0.002 - $realtime) mclk = 1'b0;
        end
    end

    logic strobed = 1'b0;
    always @(posedge dout_strobe) strobed = 1'b1;
    always @(posedge mclk)
        if (strobed) $fdisplay(output_file, "%0.3f %0d", $realtime, $signed(dout));

endmodule
