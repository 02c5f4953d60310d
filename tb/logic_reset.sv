`timescale 1ns/1ps
// Reset test of pintail_logic: no output bit may be x or z once reset has been asserted
module logic_reset;

    localparam real MASTER_PERIOD = 1000.0 / 3.072;
    localparam real TAU           = 17.5;
    localparam real LEAD          = 0.05;
    localparam real RATE_P        = 16.0 * 5.7e-3;   // ring steps per ns
    localparam real RATE_N        = 16.0 * 6.4e-3;

    logic        clk_ss = 1'b0;
    logic        mclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        d8_clean = 1'b0;
    logic        test_en = 1'bx;
    bit          inputs_known = 1'b0;
    real         phase_p = 0.2, phase_n = 0.7;
    logic [5:0]  ring_word_p, ring_word_n, sampled_p = 'x, sampled_n = 'x;
    logic [5:0]  word_p, word_n;
    logic        d8;
    logic [15:0] dout;
    logic        dout_strobe, test_sdo;

    ring_readout readout_p (.rst_n(rst_n), .phase(phase_p), .word(ring_word_p));
    ring_readout readout_n (.rst_n(rst_n), .phase(phase_n), .word(ring_word_n));

    always @(posedge clk_ss) begin
        sampled_p <= #0.5 ring_word_p;
        sampled_n <= #0.5 ring_word_n;
    end

    // inputs unknown until driven
    assign word_p = inputs_known ? sampled_p : 6'bx;
    assign word_n = inputs_known ? sampled_n : 6'bx;
    assign d8     = inputs_known ? d8_clean : 1'bx;

    pintail_logic dut (.clk_ss(clk_ss), .mclk(mclk), .rst_n(rst_n), .d8(d8), .test_en(test_en),
                       .word_p(word_p), .word_n(word_n), .dout(dout), .dout_strobe(dout_strobe),
                       .test_sdo(test_sdo));

    // Clocks: mclk from 10 ns on, clk_ss rising at odd multiples of tau after both its edges
    integer period = -1;
    initial begin
        #10;
        forever begin
            period = period + 1;
            mclk   = 1'b1;
            #(MASTER_PERIOD / 2.0) mclk = 1'b0;
            #(MASTER_PERIOD / 2.0);
        end
    end

    always @(posedge mclk) d8_clean <= #(8.0 * TAU + 3.0) 1'b1;
    always @(negedge mclk) d8_clean <= #(8.0 * TAU + 3.0) 1'b0;

    always @(mclk) begin : sampling_clock
        real half_start, at;
        half_start = $realtime;
        for (int k = 0; k < 4; k++) begin
            at = half_start + (2 * k + 1) * TAU;
            #(at - LEAD - $realtime);
            phase_p = 0.2 + RATE_P * at / 16.0;
            phase_n = 0.7 + RATE_N * at / 16.0;
            #(LEAD) clk_ss = 1'b1;
            #(TAU) clk_ss = 1'b0;
        end
    end

    // Unknown output bits, counted at every rising clk_ss and mclk edge and 1 ns after it. The
    // figure is the sum over those instants, so one bit unknown for a whole period counts once at
    // each of about 18 instants.
    bit     checking = 1'b0;
    integer unknown_bits = 0;
    integer instants = 0;
    integer first_unknown_shown = 0;

    function automatic integer unknown_in(input logic [17:0] bits);
        integer n;
        n = 0;
        for (int i = 0; i < 18; i++) n = n + (bits[i] !== 1'b0 && bits[i] !== 1'b1);
        return n;
    endfunction

    task automatic count_unknown(input string clock);
        integer n;
        n = unknown_in({dout, dout_strobe, test_sdo});
        instants = instants + 1;
        unknown_bits = unknown_bits + n;
        if (n > 0 && first_unknown_shown < 5) begin
            first_unknown_shown = first_unknown_shown + 1;
            $display("  %0.3f ns at %s: dout %b strobe %b test_sdo %b", $realtime, clock, dout, dout_strobe, test_sdo);
        end
    endtask

    always @(posedge clk_ss) if (checking) begin
        count_unknown("clk_ss");
        #1 count_unknown("clk_ss + 1 ns");
    end

    always @(posedge mclk) if (checking) begin
        count_unknown("mclk");
        #1 count_unknown("mclk + 1 ns");
    end

    // frames must have been shifted out, or test_sdo was never exercised
    integer sdo_rises = 0;
    always @(posedge test_sdo) sdo_rises = sdo_rises + 1;

    task automatic wait_period(input integer n);
        wait (period == n);
    endtask

    initial begin
        // power-up reset with the inputs unknown, then driven while reset is held
        #3 rst_n = 1'b0;
        #1 checking = 1'b1;
        wait_period(2);
        #100;
        inputs_known = 1'b1;
        test_en      = 1'b1;

        // Released just after a rising mclk, so the marker flops leave reset with mclk still high
        // and take a marker in the middle of the period.
        wait_period(5);
        #5 rst_n = 1'b1;

        // Reset again in the middle of a frame's shift-out, with the inputs unknown for a while,
        // and released 0.2 ns after a clk_ss edge with test_en low
        wait_period(150);
        #101.3 rst_n = 1'b0;
        inputs_known = 1'b0;
        test_en      = 1'bx;
        wait_period(151);
        #200;
        inputs_known = 1'b1;
        test_en      = 1'b0;
        wait_period(153);
        #(3.0 * TAU + 0.2) rst_n = 1'b1;

        // test_en up and down again
        wait_period(240);
        #7 test_en = 1'b1;
        wait_period(300);
        #250 test_en = 1'b0;
        wait_period(310);
        #3 test_en = 1'b1;
        wait_period(330);

        $display("reset checked instants = %0d", instants);
        $display("reset test_sdo rises = %0d", sdo_rises);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("logic reset: watchdog expired");
        $fatal(1, "watchdog");
    end

endmodule
