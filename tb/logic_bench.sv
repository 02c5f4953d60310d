`timescale 1ns/1ps
// Self-checking cases of pintail_logic driven by two ring readout models
module logic_bench;

    localparam real MASTER_PERIOD = 1000.0 / 3.072;
    localparam real TWO_PI        = 6.283185307179586;
    localparam real LEAD          = 0.05;    // ns, phases are set this long before a sampling edge
    localparam real SAMPLER_DELAY = 0.5;
    localparam int  MAX_EDGES     = 4096;
    localparam int  MAX_PERIODS   = 512;
    localparam int  MAX_WINDOWS   = 8;
    localparam int  WINDOW        = 64;      // master periods in a test window
    localparam int  FRAME_BITS    = 64;
    localparam int  CHECK_MARGIN  = 48;      // edges after the release before dout is compared
    localparam int  SHOWN_ERRORS  = 5;

    // Clocks, reset, pins
    logic        clk_ss = 1'b0;
    logic        mclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        d8 = 1'b0;
    logic        test_en = 1'b0;
    real         phase_p = 0.0, phase_n = 0.0;
    logic [5:0]  ring_word_p, ring_word_n;
    logic [5:0]  word_p = '0, word_n = '0;
    logic [15:0] dout;
    logic        dout_strobe, test_sdo;

    ring_readout readout_p (.rst_n(rst_n), .phase(phase_p), .word(ring_word_p));
    ring_readout readout_n (.rst_n(rst_n), .phase(phase_n), .word(ring_word_n));

    // samplers
    always @(posedge clk_ss) begin
        word_p <= #(SAMPLER_DELAY) ring_word_p;
        word_n <= #(SAMPLER_DELAY) ring_word_n;
    end

    pintail_logic dut (.clk_ss(clk_ss), .mclk(mclk), .rst_n(rst_n), .d8(d8), .test_en(test_en),
                       .word_p(word_p), .word_n(word_n), .dout(dout), .dout_strobe(dout_strobe),
                       .test_sdo(test_sdo));

    // Case bookkeeping
    integer cases_passed = 0;
    integer cases_failed = 0;
    string  case_name = "none";
    integer case_errors = 0;

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic case_error(input string message);
        case_errors = case_errors + 1;
        if (case_errors <= SHOWN_ERRORS)
            $display("  %s: %s", case_name, message);
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            cases_passed = cases_passed + 1;
            $display("PASS %s", case_name);
        end else begin
            cases_failed = cases_failed + 1;
            $display("FAIL %s (%0d errors)", case_name, case_errors);
        end
    endtask

    function automatic integer floor_int(input real x);
        return $rtoi($floor(x));
    endfunction

    // Ring frequencies in MHz: a base, a sine in opposite senses on the two rings, and a step
    real tau = 17.5;
    real base_p, base_n, swing, tone, step_p, step_n;
    real step_time;                      // ns after the case start
    real start_p = 0.37, start_n = 0.81; // cycles at the case start
    real case_start = 0.0;

    function automatic real ring_phase(input real base, input real sense, input real step,
                                       input real start, input real at);
        real x, cycles;
        x      = at - case_start;
        cycles = start + 1.0e-3 * base * x;
        if (swing != 0.0)
            cycles = cycles + sense * swing / (TWO_PI * tone) * (1.0 - $cos(TWO_PI * tone * 1.0e-3 * x));
        if (x > step_time)
            cycles = cycles + 1.0e-3 * step * (x - step_time);
        return cycles;
    endfunction

    // Plan of each master period of a case: clk_ss pulses in the falling half (-1 drops one, +1
    // adds one) and the delay of the rising d8 edge after the rising mclk edge
    integer edge_plan [0:MAX_PERIODS-1];
    real    d8_rise   [0:MAX_PERIODS-1];
    integer plan_now = 0;
    real    d8_rise_now = 143.0;

    function automatic real d8_normal();
        return 8.0 * tau + 3.0;
    endfunction

    // Master clock, counted at every rising edge
    integer period = -1;
    integer first_period = 1 << 30;
    integer case_period = -1;
    bit     released = 1'b0;
    integer rises_since_release = 0;

    initial begin
        #10;
        forever begin
            period      = period + 1;
            case_period = period - first_period;
            if (case_period >= 0 && case_period < MAX_PERIODS) begin
                plan_now    = edge_plan[case_period];
                d8_rise_now = d8_rise[case_period];
            end else begin
                plan_now    = 0;
                d8_rise_now = d8_normal();
            end
            if (released) rises_since_release = rises_since_release + 1;
            mclk = 1'b1;
            if (test_en === 1'b0 && test_sdo !== 1'b0)
                case_error($sformatf("test_sdo %b with test_en low at period %0d", test_sdo, case_period));
            #(MASTER_PERIOD / 2.0) mclk = 1'b0;
            #(MASTER_PERIOD / 2.0);
        end
    end

    // tap d8
    always @(posedge mclk) d8 <= #(d8_rise_now) 1'b1;
    always @(negedge mclk) d8 <= #(d8_normal()) 1'b0;

    // Late flag as the logic must see it. Its reset leaves two rising mclk edges after the release.
    logic   late_level = 1'b0;
    integer late_periods = 0;
    integer late_checks = 0;
    always @(negedge mclk) begin
        late_level = released && rises_since_release >= 2 && d8 !== 1'b1;
        if (late_level) late_periods = late_periods + 1;
        #1;
        late_checks = late_checks + 1;
        if (dut.late !== late_level)
            case_error($sformatf("late %b after the falling mclk edge of period %0d, d8 was %s", dut.late,
                                 case_period, late_level ? "low" : "high"));
    end

    // Sampling edges, odd multiples of tau after both mclk edges
    integer edge_index = 0;
    integer release_edge = MAX_EDGES;
    integer count_p [0:MAX_EDGES-1];
    integer count_n [0:MAX_EDGES-1];
    logic   mclk_at [0:MAX_EDGES-1];
    logic   late_at [0:MAX_EDGES-1];

    // frame markers as the logic must see them, with the reference second integral before each
    integer frames = 0;
    integer frame_edge   [0:MAX_PERIODS-1];
    longint frame_double [0:MAX_PERIODS-1];
    longint double_sum = 0;

    // test windows, ended by every 64th marker
    integer windows = 0;
    integer window_end     [1:MAX_WINDOWS];
    integer load_period    [1:MAX_WINDOWS];
    logic [FRAME_BITS-1:0] captured [1:MAX_WINDOWS];
    integer captured_bits  [1:MAX_WINDOWS];
    bit     captured_whole [1:MAX_WINDOWS];

    // counts for the case's own sanity
    integer outputs_checked = 0;
    integer outputs_skipped = 0;
    integer edge_checks = 0;
    integer zero_checks = 0;
    integer dout_low = 0, dout_high = 0;
    logic   strobe_last = 1'b0;

    function automatic integer length_of(input integer j);
        return frame_edge[j] - frame_edge[j - 1];
    endfunction

    // mclk as seen by the marker flops, which leave reset two edges after the release
    function automatic logic mclk_seen(input integer e);
        return e >= 0 && e >= release_edge + 2 && mclk_at[e] === 1'b1;
    endfunction

    // The outputs registered at the previous edge, read just before the next one
    task observe_outputs();
        integer e, j;
        longint expected;
        bit     fresh;
        e     = edge_index;
        fresh = dout_strobe === 1'b1 && strobe_last !== 1'b1;
        j     = frames - 1;
        if (frames > 0 && frame_edge[j] == e - 1) begin
            // After a period of fewer than eight edges the strobe is still high from the last output.
            if (!fresh && (j < 1 || length_of(j) >= 8))
                case_error($sformatf("no strobe after the marker at edge %0d", e - 1));
            if (j >= 1) begin
                edge_checks = edge_checks + 1;
                if (dut.edges !== length_of(j))
                    case_error($sformatf("edges %0d after the period ending at edge %0d, true %0d",
                                         dut.edges, e - 1, length_of(j)));
            end
            // The offset of the first integral cancels only between frames of equal length.
            if (fresh && j >= 3 && frame_edge[j - 3] >= release_edge + CHECK_MARGIN) begin
                if (length_of(j - 1) == length_of(j - 2)) begin
                    expected = frame_double[j - 1] - 2 * frame_double[j - 2] + frame_double[j - 3];
                    outputs_checked = outputs_checked + 1;
                    if (expected > 32767 || expected < -32768)
                        case_error($sformatf("reference %0d out of range at edge %0d", expected, e - 1));
                    else if (dout !== 16'(expected))
                        case_error($sformatf("dout %0d at edge %0d (period %0d), reference %0d", $signed(dout),
                                             e - 1, case_period, expected));
                    if (expected < dout_low) dout_low = expected;
                    if (expected > dout_high) dout_high = expected;
                end else begin
                    outputs_skipped = outputs_skipped + 1;
                end
            end
        end else if (fresh) begin
            case_error($sformatf("strobe without a marker at edge %0d", e - 1));
        end
        if (test_en === 1'b0) begin
            zero_checks = zero_checks + 1;
            if (test_sdo !== 1'b0)
                case_error($sformatf("test_sdo %b with test_en low at edge %0d", test_sdo, e));
        end
        strobe_last = dout_strobe;
    endtask

    task record_edge();
        integer e;
        e = edge_index;
        if (e >= MAX_EDGES) begin
            case_error("edge arrays full");
            return;
        end
        count_p[e] = floor_int(16.0 * phase_p);
        count_n[e] = floor_int(16.0 * phase_n);
        mclk_at[e] = mclk;
        late_at[e] = late_level;

        if (mclk_seen(e - 1) && !mclk_seen(e - 2) && frames < MAX_PERIODS) begin
            frame_edge[frames]   = e;
            frame_double[frames] = double_sum;
            frames = frames + 1;
            if (frames % WINDOW == 0 && windows < MAX_WINDOWS) begin
                windows = windows + 1;
                window_end[windows]     = e;
                load_period[windows]    = case_period + 3;
                captured[windows]       = '0;
                captured_bits[windows]  = 0;
                captured_whole[windows] = 1'b1;
            end
        end

        // The counters and the CIC take at edge e the advance between the words sampled at
        // edges e-4 and e-3 (sampler, input register, decoder register).
        if (e >= 4)
            double_sum = double_sum + (count_n[e - 4] - count_p[e - 4]);
        edge_index = e + 1;
    endtask

    task sampling_pulse(input real at, input real width);
        if (at - LEAD > $realtime) #(at - LEAD - $realtime);
        phase_p = ring_phase(base_p, -1.0, step_p, start_p, at);
        phase_n = ring_phase(base_n, 1.0, step_n, start_n, at);
        observe_outputs();
        #(LEAD);
        clk_ss = 1'b1;
        record_edge();
        #(width);
        clk_ss = 1'b0;
    endtask

    always @(mclk) begin : sampling_clock
        real    half_start;
        integer plan;
        half_start = $realtime;
        plan       = mclk ? 0 : plan_now;
        for (int k = 0; k < 4; k++)
            if (!(plan < 0 && k == 2))
                sampling_pulse(half_start + (2 * k + 1) * tau, tau);
        if (plan > 0)
            sampling_pulse(half_start + 8.0 * tau + 5.0, 5.0);
    end

    // test_sdo, one bit a period, read at the falling mclk edge
    always @(negedge mclk) begin
        for (int k = 1; k <= windows; k++) begin
            if (case_period >= load_period[k] && case_period < load_period[k] + FRAME_BITS) begin
                captured[k][FRAME_BITS - 1 - (case_period - load_period[k])] = test_sdo;
                captured_bits[k] = captured_bits[k] + 1;
                if (test_en !== 1'b1) captured_whole[k] = 1'b0;
            end
        end
    end

    // Frames. The 64k-th marker after the release ends window k at its edge S(k), and the counters
    // then load the frame of the edges from S(k-1) up to but not including S(k). The toggle takes
    // three rising mclk edges to cross, so bit 63 comes out after the third and bit 0 after the
    // 66th. The step sums are the count differences of the words sampled four edges before S(k-1)
    // and S(k). The late flag takes the late level two edges before each edge of the window, so a
    // late falling edge in the last period of a window flags the next frame too. The edge flag
    // takes the periods that end at the markers from S(k-1) to the one before S(k), never the
    // first one after the release.
    integer frames_checked = 0;
    integer late_frames = 0;
    integer edge_frames = 0;

    task check_frames();
        logic [FRAME_BITS-1:0] frame;
        integer first, last, steps_p, steps_n;
        logic   late_flag, edge_flag;
        for (int k = 1; k <= windows; k++) begin
            if (captured_bits[k] != FRAME_BITS || !captured_whole[k]) continue;
            frame = captured[k];
            first = (k == 1) ? 2 : window_end[k - 1];
            last  = window_end[k];

            late_flag = 1'b0;
            for (int e = first; e < last; e++)
                if (late_at[e - 2] === 1'b1) late_flag = 1'b1;
            edge_flag = 1'b0;
            for (int j = WINDOW * (k - 1) - 1; j <= WINDOW * k - 2; j++)
                if (j >= 1 && length_of(j) != 8) edge_flag = 1'b1;
            late_frames = late_frames + late_flag;
            edge_frames = edge_frames + edge_flag;

            if (frame[63:60] !== 4'b1010)
                case_error($sformatf("frame %0d: marker %b", k, frame[63:60]));
            if (frame[59] !== late_flag)
                case_error($sformatf("frame %0d: late flag %b, expected %b", k, frame[59], late_flag));
            if (frame[58] !== edge_flag)
                case_error($sformatf("frame %0d: edge flag %b, expected %b", k, frame[58], edge_flag));
            if (frame[57:56] !== 2'b00 || frame[23:0] !== 24'd0)
                case_error($sformatf("frame %0d: spare bits %b %h", k, frame[57:56], frame[23:0]));
            // the first window holds the decoders' seeding
            if (k >= 2) begin
                steps_p = count_p[last - 4] - count_p[first - 4];
                steps_n = count_n[last - 4] - count_n[first - 4];
                if (frame[55:40] !== 16'(steps_p) || frame[39:24] !== 16'(steps_n))
                    case_error($sformatf("frame %0d: steps p %0d n %0d, true %0d %0d", k, frame[55:40],
                                         frame[39:24], steps_p, steps_n));
            end
            frames_checked = frames_checked + 1;
        end
    endtask

    // One case: reset, settings, release in the low half of mclk, then the planned periods. The
    // settings change 5 ns after a rising mclk, ahead of the first sampling pulse of that half.
    task setup_case(input string name, input real tau_ns, input real mhz_p, input real mhz_n,
                    input real swing_mhz, input real tone_mhz);
        begin_case(name);
        rst_n        = 1'b0;
        released     = 1'b0;
        late_level   = 1'b0;
        test_en      = 1'b0;
        release_edge = MAX_EDGES;
        frames       = 0;
        windows      = 0;
        @(posedge mclk);
        #5;
        tau          = tau_ns;
        base_p       = mhz_p;
        base_n       = mhz_n;
        swing        = swing_mhz;
        tone         = tone_mhz;
        step_p       = 0.0;
        step_n       = 0.0;
        step_time    = 1.0e12;
        case_start   = $realtime;
        for (int p = 0; p < MAX_PERIODS; p++) begin
            edge_plan[p] = 0;
            d8_rise[p]   = d8_normal();
        end
        first_period        = period + 1;
        edge_index          = 0;
        double_sum          = 0;
        outputs_checked     = 0;
        outputs_skipped     = 0;
        edge_checks         = 0;
        zero_checks         = 0;
        dout_low            = 1 << 20;
        dout_high           = -(1 << 20);
        frames_checked      = 0;
        late_frames         = 0;
        edge_frames         = 0;
        late_periods        = 0;
        late_checks         = 0;
        rises_since_release = 0;
    endtask

    task run_case(input integer periods, input integer enable_period);
        wait (case_period == 2);
        @(negedge mclk);
        #30;
        rst_n        = 1'b1;
        released     = 1'b1;
        release_edge = edge_index;
        if (enable_period == 0) test_en = 1'b1;
        if (enable_period > 0) begin
            wait (case_period == enable_period);
            #20 test_en = 1'b1;
        end
        wait (case_period == periods);
        check_frames();
        $display("  %s: %0d outputs compared (%0d to %0d), %0d skipped, %0d edge counts, %0d frames, %0d late periods",
                 case_name, outputs_checked, dout_low, dout_high, outputs_skipped, edge_checks, frames_checked,
                 late_periods);
        // a case that compared little has not tested its point
        if (outputs_checked < (periods - 12) / 2)
            case_error($sformatf("only %0d outputs compared", outputs_checked));
        if (edge_checks < periods - 6 || late_checks < periods - 2)
            case_error($sformatf("only %0d edge counts and %0d late checks", edge_checks, late_checks));
    endtask

    localparam int DOUT_PERIODS  = 120;
    localparam int FRAME_PERIODS = 4 * WINDOW + 70;   // four whole frames

    initial begin
        // dout against the reference
        setup_case("dout_sine_6mhz", 17.5, 6.0, 6.0, 1.2, 0.048);
        run_case(DOUT_PERIODS, -1);
        end_case();

        setup_case("dout_dc_offsets", 17.0, 5.1, 6.8, 0.0, 1.0);
        run_case(DOUT_PERIODS, -1);
        end_case();

        setup_case("dout_full_scale_positive", 18.0, 3.0, 12.0, 0.0, 1.0);
        run_case(DOUT_PERIODS, -1);
        end_case();

        setup_case("dout_full_scale_negative", 17.5, 12.0, 3.0, 0.25, 0.096);
        run_case(DOUT_PERIODS, -1);
        end_case();

        // A ring slow enough for advances of 0 against one at 28 steps in the long gap, then the two
        // swap, so both ends of the advance range are taken on each ring.
        setup_case("dout_advance_limits", 17.5, 0.6, 31.0, 0.0, 1.0);
        step_time = 60.0 * MASTER_PERIOD;
        step_p    = 30.4;
        step_n    = -30.4;
        run_case(DOUT_PERIODS, -1);
        end_case();

        setup_case("dout_step", 17.3, 6.2, 5.9, 0.0, 1.0);
        step_time = 55.3 * MASTER_PERIOD;
        step_p    = -2.0;
        step_n    = 2.5;
        run_case(DOUT_PERIODS, -1);
        end_case();

        // d8 late by 6 ns in window 1, by 6 and 0.5 ns in window 3, and 2.5 ns early for ten periods
        // of window 2. No late period is the last of a window.
        setup_case("late_flag", 17.5, 5.8, 6.3, 0.5, 0.048);
        d8_rise[40]  = MASTER_PERIOD / 2.0 + 6.0;
        d8_rise[150] = MASTER_PERIOD / 2.0 + 6.0;
        d8_rise[151] = MASTER_PERIOD / 2.0 + 0.5;
        for (int p = 90; p < 100; p++)
            d8_rise[p] = MASTER_PERIOD / 2.0 - 2.5;
        run_case(FRAME_PERIODS, 0);
        if (late_periods != 3 || late_frames != 2 || frames_checked != 4)
            case_error($sformatf("%0d late periods, %0d late frames, %0d frames (3, 2 and 4 planned)",
                                 late_periods, late_frames, frames_checked));
        end_case();

        // 7 edges in a period of window 1, 9 in one of window 3
        setup_case("edge_flag", 17.5, 6.4, 5.6, 0.5, 0.048);
        edge_plan[45]  = -1;
        edge_plan[160] = 1;
        run_case(FRAME_PERIODS, 0);
        if (edge_frames != 2 || frames_checked != 4)
            case_error($sformatf("%0d frames with an edge error, %0d frames (2 and 4 planned)", edge_frames,
                                 frames_checked));
        end_case();

        setup_case("test_frame", 17.3, 5.4, 6.9, 0.8, 0.02);
        run_case(FRAME_PERIODS, 0);
        if (frames_checked != 4)
            case_error($sformatf("%0d frames checked, 4 planned", frames_checked));
        end_case();

        // test_en low for two windows, then the frames that follow
        setup_case("test_en_low", 17.5, 6.6, 5.5, 0.0, 1.0);
        run_case(FRAME_PERIODS, 140);
        if (frames_checked != 2 || zero_checks < 130 * 8)
            case_error($sformatf("%0d frames checked, %0d test_sdo checks with test_en low", frames_checked,
                                 zero_checks));
        end_case();

        $display("failures = %0d", cases_failed);
        $display("cases = %0d", cases_passed + cases_failed);
        $finish;
    end

    // A hung bench must not pass.
    initial begin
        #5_000_000;
        $display("logic bench: watchdog expired");
        $fatal(1, "watchdog");
    end

endmodule
