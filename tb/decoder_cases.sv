`timescale 1ns/1ps
// Directed cases of ring_decoder and of the logic's reset release
module decoder_cases;

    // Decoder under test, driven directly (all cases but the logic case)
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] word = '0;
    logic       word_valid = 1'b0;
    logic [4:0] advance;
    logic       valid;

    ring_decoder dut (.clk(clk), .rst_n(rst_n), .word(word), .word_valid(word_valid),
                      .advance(advance), .valid(valid));

    // The whole logic (reset case with the time model)
    logic        clk_ss = 1'b0;
    logic        mclk = 1'b0;
    logic        logic_rst_n = 1'b0;
    logic        d8 = 1'b1;
    logic        test_en = 1'b0;
    logic [5:0]  word_p = '0, word_n = '0;
    logic [15:0] dout;
    logic        dout_strobe, test_sdo;

    pintail_logic logic_top (.clk_ss(clk_ss), .mclk(mclk), .rst_n(logic_rst_n), .d8(d8), .test_en(test_en),
                             .word_p(word_p), .word_n(word_n), .dout(dout), .dout_strobe(dout_strobe),
                             .test_sdo(test_sdo));

    // Case bookkeeping
    integer cases_passed = 0;
    integer cases_failed = 0;
    string  failed_names[$];
    string  case_name;
    integer case_errors;
    localparam int SHOWN_ERRORS = 5;   // mismatches printed per case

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
            failed_names.push_back(case_name);
            $display("FAIL %s (%0d errors)", case_name, case_errors);
        end
    endtask
    // Encoder and Gray arithmetic
    import readout_code::*;

    // The Gray-to-binary mapping the decoder is specified with
    function automatic integer binary_of(input logic [3:0] g);
        return {g[3], g[3] ^ g[2], g[3] ^ g[2] ^ g[1], g[3] ^ g[2] ^ g[1] ^ g[0]};
    endfunction

    // set bits of a word ($countones of an expression miscounts in Icarus 13)
    function automatic integer ones(input logic [7:0] v);
        integer n;
        n = 0;
        for (int i = 0; i < 8; i++) n = n + v[i];
        return n;
    endfunction

    function automatic integer mod16(input integer n);
        return ((n % 16) + 16) % 16;
    endfunction

    // positions where both flip-flops are settled for any skew within two steps
    function automatic bit seed_window(input integer b);
        return (b >= 2 && b <= 5) || (b >= 10 && b <= 13);
    endfunction

    // the positions at least three steps from both toggles, a window too narrow for some rates
    function automatic bit narrow_seed_window(input integer b);
        return b == 3 || b == 4 || b == 11 || b == 12;
    endfunction
    // Random numbers, one fixed seed per run of the bench
    integer seed = 20260107;

    function automatic integer random_in(input integer low, input integer high);
        integer n, r;
        n = high - low + 1;
        r = $random(seed);
        return low + ((r % n) + n) % n;
    endfunction
    // Step model of one ring (direct cases)
    integer ring_count;            // true steps since an arbitrary origin
    logic   ext_r, ext_f;          // the flip-flops as the samplers see them
    integer cycle_r, cycle_f;      // cycle of the next toggle of each flip-flop
    integer next_r, next_f;        // step at which the samplers first see that toggle
    integer skew_r = 0, skew_f = 0;
    bit     random_skews = 1'b0;   // a fresh skew in -2..2 for every toggle

    function automatic integer skew_draw(input integer fixed);
        return random_skews ? random_in(-2, 2) : fixed;
    endfunction

    // Reset released while the ring stands at step at_count: both flip-flops start from zero, and
    // a toggle seen at or before that step happened in reset and is lost.
    task automatic first_toggle(input integer at_count, input integer place, input integer fixed,
                                output integer cycle, output integer next);
        cycle = at_count / 16 - 1;
        next  = 16 * cycle + place + skew_draw(fixed);
        while (next <= at_count) begin
            cycle = cycle + 1;
            next  = 16 * cycle + place + skew_draw(fixed);
        end
    endtask

    task automatic ring_release(input integer at_count);
        ring_count = at_count;
        ext_r      = 1'b0;
        ext_f      = 1'b0;
        first_toggle(at_count, 8, skew_r, cycle_r, next_r);
        first_toggle(at_count, 16, skew_f, cycle_f, next_f);
    endtask

    task automatic ring_step();
        ring_count = ring_count + 1;
        if (ring_count == next_r) begin
            ext_r   = ~ext_r;
            cycle_r = cycle_r + 1;
            next_r  = 16 * cycle_r + 8 + skew_draw(skew_r);
        end
        if (ring_count == next_f) begin
            ext_f   = ~ext_f;
            cycle_f = cycle_f + 1;
            next_f  = 16 * cycle_f + 16 + skew_draw(skew_f);
        end
    endtask

    function automatic logic [5:0] ring_word();
        return {ext_r, ext_f, gray_of(johnson(mod16(ring_count)))};
    endfunction
    // Direct driving and checking of the decoder
    bit     seeded;
    integer seed_count, last_count, decoded_total;
    integer advance_hits [0:31];   // valid advances seen per value, for the coverage of a case

    // Reset the decoder and the flip-flops with the ring running, then release at step at_count.
    // The decoder must stay invalid through the edges in reset.
    task automatic reset_and_release(input integer at_count, input integer edges_in_reset);
        integer junk;
        #2 rst_n = 1'b0;
        word_valid = 1'b1;
        junk = at_count - 3 * edges_in_reset;
        repeat (edges_in_reset) begin
            word = {2'b00, gray_of(johnson(mod16(junk)))};
            junk = junk + 3;
            #3 clk = 1'b1;
            #1 if (valid !== 1'b0 || advance !== 5'd0)
                   case_error($sformatf("valid %b advance %0d in reset", valid, advance));
            #4 clk = 1'b0;
        end
        #2 rst_n = 1'b1;
        ring_release(at_count);
        seeded        = 1'b0;
        decoded_total = 0;
    endtask

    // The ring moves the given steps, the sampler takes its word, and the decoder gets one edge.
    task automatic edge_after(input integer steps);
        integer b, expected;
        repeat (steps) ring_step();
        word       = ring_word();
        word_valid = 1'b1;
        #5 clk = 1'b1;
        #1;
        b = mod16(ring_count);
        if (!seeded) begin
            if (valid !== 1'b0)
                case_error($sformatf("valid %b before the seeding word (count %0d, b %0d)", valid, ring_count, b));
            if (seed_window(b)) begin
                seeded     = 1'b1;
                seed_count = ring_count;
                last_count = ring_count;
            end
        end else begin
            expected = ring_count - last_count;
            if (valid !== 1'b1 || advance !== expected[4:0])
                case_error($sformatf("count %0d b %0d ext_r %b ext_f %b skews r %0d f %0d: advance %0d valid %b, true %0d",
                                     ring_count, b, ext_r, ext_f, skew_r, skew_f, advance, valid, expected));
            if (valid === 1'b1 && !$isunknown(advance)) begin
                decoded_total = decoded_total + advance;
                advance_hits[advance] = advance_hits[advance] + 1;
            end
            last_count = ring_count;
        end
        #4 clk = 1'b0;
    endtask

    // After a run: the decoder must have seeded, and its advances must add up to the true count.
    task automatic end_run();
        if (!seeded)
            case_error("no seeding word in the run");
        else if (decoded_total != last_count - seed_count)
            case_error($sformatf("decoded %0d steps since the seed, true %0d (skews r %0d f %0d)",
                                 decoded_total, last_count - seed_count, skew_r, skew_f));
    endtask

    task automatic clear_hits();
        for (int i = 0; i < 32; i++) advance_hits[i] = 0;
    endtask

    function automatic string skew_name(input integer r, input integer f);
        return $sformatf("skew_r%s%0d_f%s%0d", r < 0 ? "-" : "+", r < 0 ? -r : r, f < 0 ? "-" : "+", f < 0 ? -f : f);
    endfunction
    // Case 0: the encoder and the decoder's Gray-to-binary put the Johnson sequence in order
    task automatic case_gray_order();
        logic [3:0] g, g_last;
        begin_case("gray_order");
        g_last = gray_of(johnson(15));
        for (int b = 0; b < 16; b++) begin
            g = gray_of(johnson(b));
            if (binary_of(g) != b)
                case_error($sformatf("b %0d: Gray %b maps to %0d", b, g, binary_of(g)));
            if (ones({4'b0, g ^ g_last}) != 1)
                case_error($sformatf("b %0d: Gray %b after %b changes %0d bits", b, g, g_last, ones({4'b0, g ^ g_last})));
            if (ones(johnson(b) ^ johnson(mod16(b - 1))) != 1)
                case_error($sformatf("b %0d: %0d stages change", b, ones(johnson(b) ^ johnson(mod16(b - 1)))));
            // the decoder's own mapping
            word = {2'b00, g};
            #1 if (dut.position !== b[3:0])
                   case_error($sformatf("b %0d: the decoder reads position %0d", b, dut.position));
            g_last = g;
        end
        end_case();
    endtask
    // Case 1: Johnson sequence, one step per edge over several cycles
    task automatic case_johnson_sequence();
        begin_case("johnson_sequence");
        skew_r = 0; skew_f = 0; random_skews = 1'b0;
        reset_and_release(16 * 40, 3);
        repeat (16 * 6) edge_after(1);
        end_run();
        end_case();
    endtask
    // Case 2: every pair of extension skews in -2..2, advances 1..12, all start phases
    task automatic case_extension_skew(input integer r, input integer f);
        begin_case(skew_name(r, f));
        skew_r = r; skew_f = f; random_skews = 1'b0;
        for (int phase = 0; phase < 16; phase++) begin
            reset_and_release(16 * 100 + phase, 2);
            // one step per edge through a whole cycle, then every advance 1..12 from drifting phases
            repeat (18) edge_after(1);
            for (int i = 0; i < 96; i++) edge_after(1 + (i * 5 + phase) % 12);
            end_run();
        end
        end_case();
    endtask
    // Case 3: advances 0..31 per edge, from many start phases and every skew pair
    task automatic case_large_advances();
        begin_case("large_advances");
        random_skews = 1'b0;
        clear_hits();
        for (int r = -2; r <= 2; r++) begin
            for (int f = -2; f <= 2; f++) begin
                skew_r = r; skew_f = f;
                for (int phase = 0; phase < 16; phase++) begin
                    reset_and_release(16 * 200 + phase, 2);
                    // 13 is odd, so 64 edges give every advance twice, from different positions
                    for (int i = 0; i < 64; i++) edge_after((13 * i + 3 * phase + r + 2 * f + 32) % 32);
                    end_run();
                end
            end
        end
        for (int a = 0; a < 32; a++)
            if (advance_hits[a] == 0)
                case_error($sformatf("advance %0d never decoded", a));
        end_case();
    endtask
    // Case 4: reset released at each ring phase, every skew pair, 200 edges after each release
    task automatic case_reset_phase(input integer phase);
        begin_case($sformatf("reset_phase_%0d", phase));
        random_skews = 1'b0;
        for (int r = -2; r <= 2; r++) begin
            for (int f = -2; f <= 2; f++) begin
                skew_r = r; skew_f = f;
                reset_and_release(16 * (300 + 3 * (r + 2) + f) + phase, 1 + (r + f + 4) % 3);
                repeat (200) edge_after(random_in(0, 31));
                end_run();
            end
        end
        end_case();
    endtask
    // Case 6: random soak, 10,000 edges, advances 0..31, a random skew for every toggle
    task automatic case_random_soak();
        begin_case("random_soak");
        random_skews = 1'b1;
        clear_hits();
        reset_and_release(16 * 1000 + random_in(0, 15), 2);
        repeat (10000) edge_after(random_in(0, 31));
        end_run();
        for (int a = 0; a < 32; a++)
            if (advance_hits[a] == 0)
                case_error($sformatf("advance %0d never decoded", a));
        random_skews = 1'b0;
        end_case();
    endtask
    // Case 5: the whole logic, time model in ns, reset released 30 ns into the long gap
    // clk_ss rising edges in one master period: intervals in ns, the last one the long gap
    localparam int SLOTS = 8;
    function automatic integer interval_after(input integer slot);
        case (slot)
            0, 2, 4, 6: return 40;
            7:          return 60;
            default:    return 20;
        endcase
    endfunction
    localparam int MAX_EDGES = 8192;

    real    rate_p, rate_n;              // ring steps per ns
    real    phase0_p, phase0_n;          // ring phase in steps at time zero
    integer skews_p_r, skews_p_f, skews_n_r, skews_n_f;
    bit     in_reset;                    // the raw rst_n is low
    real    release_time;                // the last release of the raw rst_n
    integer trial;                       // reset trial, counted up at every assertion
    integer release_edge;                // the last edge before the release of this trial

    integer edge_count_p [0:MAX_EDGES-1];
    integer edge_count_n [0:MAX_EDGES-1];
    bit     edge_clean   [0:MAX_EDGES-1];   // the word was captured with rst_n high
    integer edge_trial   [0:MAX_EDGES-1];
    logic [5:0] edge_word_p [0:MAX_EDGES-1];
    logic [5:0] edge_word_n [0:MAX_EDGES-1];

    function automatic integer floor_int(input real x);
        return $rtoi($floor(x));
    endfunction

    // Parity of the toggles a sampler sees at phases 16 k + offset (the offset holds the skew),
    // counted from the release on
    function automatic logic toggles_since_release(input real phase_now, input real phase_release,
                                                   input integer offset);
        integer n;
        n = floor_int((phase_now - offset) / 16.0) - floor_int((phase_release - offset) / 16.0);
        return n[0];
    endfunction

    function automatic logic [5:0] sampled_word(input real rate, input real phase0, input integer sr,
                                                input integer sf, input real t);
        real    phase_now, phase_release;
        integer count;
        logic   r, f;
        phase_now     = phase0 + rate * t;
        phase_release = phase0 + rate * release_time;
        count         = floor_int(phase_now);
        if (in_reset) begin
            r = 1'b0;
            f = 1'b0;
        end else begin
            r = toggles_since_release(phase_now, phase_release, 8 + sr);
            f = toggles_since_release(phase_now, phase_release, sf);
        end
        return {r, f, gray_of(johnson(mod16(count)))};
    endfunction

    // One decoder of the logic at edge e: its advance came from the words of edges e-2 and e-3
    // (the sampler word is registered at the next edge, and the decoder registers its result at
    // the edge after that).
    task automatic check_logic_decoder(input string ring, input integer e, input logic v, input logic [4:0] a,
                                       inout integer total, inout integer first_valid_edge);
        integer expected;
        if (in_reset) begin
            if (v !== 1'b0)
                case_error($sformatf("%s: valid in reset at edge %0d", ring, e));
        end else if (v === 1'b1) begin
            if (e < 3 || !edge_clean[e - 2] || !edge_clean[e - 3] || edge_trial[e - 3] != trial)
                case_error($sformatf("%s: edge %0d uses a word captured in reset or before it", ring, e));
            else begin
                expected = (ring == "p") ? edge_count_p[e - 2] - edge_count_p[e - 3]
                                         : edge_count_n[e - 2] - edge_count_n[e - 3];
                if (a !== expected[4:0])
                    case_error($sformatf("%s: edge %0d (trial %0d): advance %0d, true %0d (counts %0d %0d, words %b %b)",
                                         ring, e, trial, a, expected,
                                         ring == "p" ? edge_count_p[e - 3] : edge_count_n[e - 3],
                                         ring == "p" ? edge_count_p[e - 2] : edge_count_n[e - 2],
                                         ring == "p" ? edge_word_p[e - 3] : edge_word_n[e - 3],
                                         ring == "p" ? edge_word_p[e - 2] : edge_word_n[e - 2]));
            end
            // the run of this trial starts at its release
            if (release_edge >= 0 && e > release_edge) begin
                total = total + a;
                if (first_valid_edge < 0) first_valid_edge = e;
            end
        end else if (v !== 1'b0) begin
            case_error($sformatf("%s: valid is %b at edge %0d", ring, v, e));
        end
    endtask

    task automatic case_logic_reset(input string name, input real mhz_p, input real mhz_n);
        integer e, slot, elapsed, first_p, first_n, total_p, total_n, phases_seen;
        logic [15:0] release_phases;   // ring p positions at the releases
        real    now;
        begin_case(name);
        rate_p   = 16.0 * mhz_p / 1000.0;
        rate_n   = 16.0 * mhz_n / 1000.0;
        phase0_p = 3.3;
        phase0_n = 11.7;
        e        = 0;
        trial    = 0;
        release_phases = '0;
        now      = $realtime;
        // start in reset, on a period boundary of the sampling clock
        in_reset     = 1'b1;
        logic_rst_n  = 1'b0;
        release_time = now;
        release_edge = -1;
        skews_p_r = 0; skews_p_f = 0; skews_n_r = 0; skews_n_f = 0;
        for (int pair = 0; pair < 25; pair++) begin
            // each trial: a reset pulse, release 30 ns after the edge that opens the long gap,
            // then about 90 edges checked
            release_edge = -1;
            first_p = -1; first_n = -1; total_p = 0; total_n = 0;
            for (int i = 0; i < 13 * SLOTS; i++) begin
                slot = i % SLOTS;
                clk_ss = 1'b1;
                now = $realtime;
                // the samplers take the rings at this edge, their outputs settle 1 ns later
                edge_count_p[e] = floor_int(phase0_p + rate_p * now);
                edge_count_n[e] = floor_int(phase0_n + rate_n * now);
                edge_clean[e]   = !in_reset;
                edge_trial[e]   = trial;
                edge_word_p[e]  = sampled_word(rate_p, phase0_p, skews_p_r, skews_p_f, now);
                edge_word_n[e]  = sampled_word(rate_n, phase0_n, skews_n_r, skews_n_f, now);
                word_p <= #1 edge_word_p[e];
                word_n <= #1 edge_word_n[e];
                #2;
                check_logic_decoder("p", e, logic_top.valid_p, logic_top.advance_p, total_p, first_p);
                check_logic_decoder("n", e, logic_top.valid_n, logic_top.advance_n, total_n, first_n);
                #3 clk_ss = 1'b0;
                elapsed = 5;
                // reset asserted in the first period of the trial, a few ns after an edge
                if (i == 2) begin
                    #(8 + pair % 7 - elapsed);
                    elapsed     = 8 + pair % 7;
                    logic_rst_n = 1'b0;
                    in_reset    = 1'b1;
                    trial       = trial + 1;
                    // the skews of this trial, set while the flip-flops are cleared
                    skews_p_r = pair / 5 - 2;
                    skews_p_f = pair % 5 - 2;
                    skews_n_r = 2 - pair % 5;
                    skews_n_f = pair / 5 - 2;
                end
                // released 30 ns after the edge that opens the long gap of the second period
                if (i == 2 * SLOTS - 1) begin
                    #(30 - elapsed);
                    elapsed      = 30;
                    logic_rst_n  = 1'b1;
                    in_reset     = 1'b0;
                    release_time = $realtime;
                    release_edge = e;
                    release_phases[mod16(floor_int(phase0_p + rate_p * release_time))] = 1'b1;
                end
                // mclk rises 2 ns before slot 0 and falls 2 ns before slot 4
                #(interval_after(slot) - 2 - elapsed);
                if (slot == SLOTS - 1) mclk = 1'b1;
                if (slot == 3)         mclk = 1'b0;
                #2;
                e = e + 1;
            end
            // Every trial must decode: valid comes within three master periods of the release,
            // and the advances add up to the true count between the seeding word and the last word.
            if (first_p < 0 || first_p > release_edge + 24)
                case_error($sformatf("p: first valid advance at edge %0d, release after edge %0d", first_p, release_edge));
            if (first_n < 0 || first_n > release_edge + 24)
                case_error($sformatf("n: first valid advance at edge %0d, release after edge %0d", first_n, release_edge));
            if (first_p >= 0 && total_p != edge_count_p[e - 3] - edge_count_p[first_p - 3])
                case_error($sformatf("p: decoded %0d steps, true %0d", total_p, edge_count_p[e - 3] - edge_count_p[first_p - 3]));
            if (first_n >= 0 && total_n != edge_count_n[e - 3] - edge_count_n[first_n - 3])
                case_error($sformatf("n: decoded %0d steps, true %0d", total_n, edge_count_n[e - 3] - edge_count_n[first_n - 3]));
        end
        // the releases must fall at many ring positions, or the case tests little
        phases_seen = ones(release_phases[7:0]) + ones(release_phases[15:8]);
        if (phases_seen < 12)
            case_error($sformatf("releases at only %0d ring p positions (%b)", phases_seen, release_phases));
        end_case();
    endtask
    // Seeding with the real clk_ss edges
    // Rising edges fall at odd multiples of tau after each master edge. Edge n counts from a
    // rising mclk at time zero.
    localparam real MASTER_PERIOD       = 1000.0 / 3.072;
    localparam int  TWICE_MASTER_BOUND  = 4;      // edges from the first word to the first advance
    localparam int  RATE_RANGE_BOUND    = 20;
    localparam int  CHECKED_ADVANCES    = 6;      // advances checked after the first one
    localparam int  TWICE_MASTER_PHASES = 128;
    localparam int  RATE_SWEEP_PHASES   = 16;
    localparam int  NARROW_PHASES       = 4096;

    function automatic real edge_time(input real tau, input integer n);
        return (n / 8) * MASTER_PERIOD + ((n % 8) / 4) * (MASTER_PERIOD / 2.0) + (2 * (n % 4) + 1) * tau;
    endfunction

    function automatic integer ring_count_at(input real rate, input real phase, input real t);
        return floor_int(phase + rate * t);
    endfunction

    // One reset and release of the decoder with the ring at the given rate and phase (steps at
    // time zero). The extension flip-flops are released 30 ns before the first readable word, which
    // comes at edge `first`. Returns the edges from that word to the first valid advance, or -1
    // when none came in `limit` + CHECKED_ADVANCES edges.
    task automatic seed_run(input real mhz, input real tau, input real phase, input integer first,
                            input integer sr, input integer sf, input integer limit, output integer edges);
        real    rate, t, t_next;
        integer count, count_last, expected, checked;
        bit     seeded_here;
        rate         = 16.0 * mhz / 1000.0;
        edges        = -1;
        checked      = 0;
        seeded_here  = 1'b0;
        count_last   = 0;
        in_reset     = 1'b0;
        release_time = edge_time(tau, first) - 30.0;

        #2 rst_n = 1'b0;
        word_valid = 1'b0;
        #2 rst_n = 1'b1;

        for (int n = first; n <= first + limit + CHECKED_ADVANCES && checked < CHECKED_ADVANCES; n++) begin
            t          = edge_time(tau, n);
            count      = ring_count_at(rate, phase, t);
            word       = sampled_word(rate, phase, sr, sf, t);
            word_valid = 1'b1;
            #1 clk = 1'b1;
            #1;
            if (!seeded_here) begin
                if (valid !== 1'b0)
                    case_error($sformatf("%.3f MHz tau %.2f phase %.3f: valid before a seeding word (b %0d)",
                                         mhz, tau, phase, mod16(count)));
                seeded_here = seed_window(mod16(count));
            end else begin
                expected = count - count_last;
                if (valid !== 1'b1 || advance !== expected[4:0])
                    case_error($sformatf("%.3f MHz tau %.2f phase %.3f skews r %0d f %0d, b %0d: advance %0d valid %b, true %0d",
                                         mhz, tau, phase, sr, sf, mod16(count), advance, valid, expected));
                if (valid === 1'b1 && edges < 0)
                    edges = n - first;
                checked = checked + 1;
            end
            count_last = count;
            #6 clk = 1'b0;
            t_next = edge_time(tau, n + 1);
            #(t_next - t - 8.0);
        end
    endtask

    // Case 7: a ring at twice the master rate samples the same positions every half period, so
    // every phase must seed within the bound. The narrow window is counted on the same edges over a
    // finer grid, to show the phases it never reaches.
    task automatic case_seed_twice_master();
        real    taus [0:2];
        real    phase, mhz;
        integer edges, largest, silent, narrow_misses, swept_misses, reached;
        begin_case("seed_twice_master");
        taus[0] = 17.0;
        taus[1] = 17.35;
        taus[2] = 17.7;
        mhz     = 2.0 * 3.072;
        largest = 0;
        silent  = 0;
        for (int k = 0; k < 3; k++) begin
            // one master period holds every position this ring is ever sampled at
            narrow_misses = 0;
            swept_misses  = 0;
            for (int p = 0; p < NARROW_PHASES; p++) begin
                phase   = 16.0 * p / NARROW_PHASES;
                reached = 0;
                for (int n = 0; n < 8; n++)
                    if (narrow_seed_window(mod16(ring_count_at(16.0 * mhz / 1000.0, phase, edge_time(taus[k], n)))))
                        reached = reached + 1;
                if (reached == 0) begin
                    narrow_misses = narrow_misses + 1;
                    if (p % (NARROW_PHASES / TWICE_MASTER_PHASES) == 0)
                        swept_misses = swept_misses + 1;
                end
            end

            for (int p = 0; p < TWICE_MASTER_PHASES; p++) begin
                phase = 16.0 * p / TWICE_MASTER_PHASES;
                for (int first = 0; first < 8; first++) begin
                    seed_run(mhz, taus[k], phase, first, (p + first) % 5 - 2, (p / 5 + first) % 5 - 2,
                             TWICE_MASTER_BOUND, edges);
                    if (edges > largest) largest = edges;
                    if (edges < 0) begin
                        silent = silent + 1;
                        case_error($sformatf("tau %.2f phase %.3f first edge %0d: no advance", taus[k], phase, first));
                    end else if (edges > TWICE_MASTER_BOUND)
                        case_error($sformatf("tau %.2f phase %.3f first edge %0d: first advance %0d edges after the first word",
                                             taus[k], phase, first, edges));
                end
            end
            $display("  %s: tau %.2f ns, b 3, 4, 11, 12 alone never reached at %0d of %0d phases (%.1f%%)",
                     case_name, taus[k], narrow_misses, NARROW_PHASES, 100.0 * narrow_misses / NARROW_PHASES);
            // without such phases the sweep would not test the hazard
            if (swept_misses == 0)
                case_error($sformatf("tau %.2f: every swept phase reaches b 3, 4, 11 or 12", taus[k]));
        end
        $display("  %s: largest %0d edges from the first word to the first advance (bound %0d), %0d runs without one",
                 case_name, largest, TWICE_MASTER_BOUND, silent);
        end_case();
    endtask

    // Case 8: rates from 3 to 12 MHz and the rates whose sampled positions repeat every period or
    // two (1, 1.5 and 3 times the master clock), at both ends of the delay-line range
    task automatic case_seed_rate_sweep();
        real    taus [0:3];
        real    mhz;
        integer edges, largest, silent, runs;
        begin_case("seed_rate_sweep");
        taus[0] = 0.79 * MASTER_PERIOD / 16.0;
        taus[1] = 17.0;
        taus[2] = 17.7;
        taus[3] = 0.94 * MASTER_PERIOD / 16.0;
        largest = 0;
        silent  = 0;
        runs    = 0;
        for (int i = 0; i < 40; i++) begin
            if (i < 37)       mhz = 3.0 + 0.25 * i;
            else if (i == 37) mhz = 3.072;
            else if (i == 38) mhz = 1.5 * 3.072;
            else              mhz = 3.0 * 3.072;
            for (int k = 0; k < 4; k++)
                for (int p = 0; p < RATE_SWEEP_PHASES; p++)
                    for (int first = 0; first < 8; first += 3) begin
                        seed_run(mhz, taus[k], 16.0 * p / RATE_SWEEP_PHASES + 0.37, first, (p + i) % 5 - 2, (p + k + first) % 5 - 2,
                                 RATE_RANGE_BOUND, edges);
                        runs = runs + 1;
                        if (edges > largest) largest = edges;
                        if (edges < 0) begin
                            silent = silent + 1;
                            case_error($sformatf("%.3f MHz tau %.2f phase %0d first edge %0d: no advance",
                                                 mhz, taus[k], p, first));
                        end else if (edges > RATE_RANGE_BOUND)
                            case_error($sformatf("%.3f MHz tau %.2f phase %0d first edge %0d: first advance %0d edges after the first word",
                                                 mhz, taus[k], p, first, edges));
                    end
        end
        $display("  %s: largest %0d edges from the first word to the first advance in %0d runs (bound %0d), %0d runs without one",
                 case_name, largest, runs, RATE_RANGE_BOUND, silent);
        end_case();
    endtask
    // Run all cases
    localparam int CASES_EXPECTED = 49;

    initial begin
        case_gray_order();
        case_johnson_sequence();
        for (int r = -2; r <= 2; r++)
            for (int f = -2; f <= 2; f++)
                case_extension_skew(r, f);
        case_large_advances();
        for (int phase = 0; phase < 16; phase++)
            case_reset_phase(phase);
        case_logic_reset("logic_reset_gap_p6_n12", 6.0, 12.0);
        case_logic_reset("logic_reset_gap_p12_n6", 12.0, 6.0);
        case_random_soak();
        case_seed_twice_master();
        case_seed_rate_sweep();

        $display("decoder cases expected: %0d", CASES_EXPECTED);
        $display("decoder cases: %0d passed, %0d failed", cases_passed, cases_failed);
        for (int i = 0; i < failed_names.size(); i++)
            $display("%s", failed_names[i]);
        $finish;
    end

    // A hung bench must not pass: stop with an error well past the cases' simulated time.
    initial begin
        #50_000_000;
        $display("decoder cases: watchdog expired");
        $fatal(1, "watchdog");
    end

endmodule
