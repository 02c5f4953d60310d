`timescale 1ns/1ps
// Logic of the channel inside ngspice's d_cosim, with a per-edge log for the channel bench.
module channel_cosim (
    input  logic [16:0] in_bits,   // clk_ss mclk rst_n d8 test_en word_p[5:0] word_n[5:0]
    output logic [17:0] out_bits   // dout[15:0] dout_strobe test_sdo
);

    logic clk_ss, mclk, rst_n, d8, test_en;
    logic [5:0] word_p, word_n;
    assign {clk_ss, mclk, rst_n, d8, test_en, word_p, word_n} = in_bits;

    logic [15:0] dout;
    logic dout_strobe, test_sdo;
    pintail_logic logic_top (.clk_ss, .mclk, .rst_n, .d8, .test_en, .word_p, .word_n, .dout, .dout_strobe, .test_sdo);
    assign out_bits = {dout, dout_strobe, test_sdo};

    // One line per rising clk_ss, after the edge's updates: time in ns, both advances,
    // whether they count, the frame marker, the late flag, edges of the last period, dout,
    // and the raw words at the pins just before the edge.
    // $fstrobe in Icarus takes plain signals only.
    logic [4:0] advance_p, advance_n;
    logic valid, frame_start, late;
    logic [3:0] edges;
    integer dout_value;
    logic [5:0] pins_p, pins_n;
    real now;
    assign advance_p   = logic_top.advance_p;
    assign advance_n   = logic_top.advance_n;
    assign valid       = logic_top.valid_p & logic_top.valid_n;
    assign frame_start = logic_top.frame_start;
    assign late        = logic_top.late;
    assign edges       = logic_top.edges;
    always @* dout_value = $signed(dout);

    integer log_file;
    initial log_file = $fopen("cosim.log", "w");
    always @(posedge clk_ss) begin
        now = $realtime;
        pins_p = word_p;
        pins_n = word_n;
        $fstrobe(log_file, "%0.4f %0d %0d %0d %0d %0d %0d %0d %0d %0d", now, advance_p, advance_n, valid, frame_start,
                 late, edges, dout_value, pins_p, pins_n);
        $fflush(log_file);
    end

endmodule
