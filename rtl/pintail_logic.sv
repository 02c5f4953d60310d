`timescale 1ns/1ps
// Readout logic of one pintail-mic channel. Each ring's sampled word becomes a phase advance
// per sampling edge; the difference of the two rings (n minus p) is decimated by a CIC2 by 8
// to the master clock rate. Test-mode counters report the delay line's timing and the ring
// steps for code selection and Kvco.
module pintail_logic (
    input  logic        clk_ss,
    input  logic        mclk,
    input  logic        rst_n,
    input  logic        d8,
    input  logic        test_en,
    input  logic [5:0]  word_p,      // {ext_r, ext_f, g[3:0]}
    input  logic [5:0]  word_n,
    output logic [15:0] dout,
    output logic        dout_strobe,
    output logic        test_sdo
);

    // reset release, one synchroniser per clock
    logic [1:0] rst_ss_sync, rst_m_sync;
    logic rst_ss_n, rst_m_n;
    always_ff @(posedge clk_ss or negedge rst_n)
        if (!rst_n) rst_ss_sync <= '0; else rst_ss_sync <= {rst_ss_sync[0], 1'b1};
    always_ff @(posedge mclk or negedge rst_n)
        if (!rst_n) rst_m_sync <= '0; else rst_m_sync <= {rst_m_sync[0], 1'b1};
    assign rst_ss_n = rst_ss_sync[1];
    assign rst_m_n  = rst_m_sync[1];

    // Sampler words, registered once. The samplers' edge is the same clk_ss edge, so the word
    // registered here was captured one edge earlier; with rst_ss_n two edges late, no word taken
    // before the release reaches the decoders.
    logic [5:0] sample_p, sample_n;
    logic       sample_valid;
    always_ff @(posedge clk_ss or negedge rst_ss_n)
        if (!rst_ss_n) {sample_p, sample_n, sample_valid} <= '0;
        else           {sample_p, sample_n, sample_valid} <= {word_p, word_n, 1'b1};

    // Frame marker. clk_ss samples mclk one buffer delay after each mclk edge by construction,
    // so this single flop is a designed crossing.
    logic mclk_seen, mclk_seen_last, frame_start;
    always_ff @(posedge clk_ss or negedge rst_ss_n)
        if (!rst_ss_n) {mclk_seen, mclk_seen_last} <= '0;
        else           {mclk_seen, mclk_seen_last} <= {mclk, mclk_seen};
    assign frame_start = mclk_seen & ~mclk_seen_last;

    // both rings
    logic [4:0] advance_p, advance_n;
    logic       valid_p, valid_n;
    ring_decoder decoder_p (.clk(clk_ss), .rst_n(rst_ss_n), .word(sample_p), .word_valid(sample_valid),
                            .advance(advance_p), .valid(valid_p));
    ring_decoder decoder_n (.clk(clk_ss), .rst_n(rst_ss_n), .word(sample_n), .word_valid(sample_valid),
                            .advance(advance_n), .valid(valid_n));

    // D rises with inp - inn
    logic signed [5:0] difference;
    assign difference = $signed({1'b0, advance_n}) - $signed({1'b0, advance_p});

    cic2 decimator (.clk(clk_ss), .rst_n(rst_ss_n), .difference(difference), .difference_valid(valid_p & valid_n),
                    .frame_start(frame_start), .dout(dout), .dout_strobe(dout_strobe));

    logic       late;
    logic [3:0] edges;
    test_counters counters (.clk_ss(clk_ss), .mclk(mclk), .rst_ss_n(rst_ss_n), .rst_m_n(rst_m_n), .d8(d8),
                            .frame_start(frame_start), .advance_p(advance_p), .advance_n(advance_n),
                            .advance_valid(valid_p & valid_n), .test_en(test_en), .late(late), .edges(edges),
                            .test_sdo(test_sdo));

endmodule
