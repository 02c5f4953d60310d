`timescale 1ns/1ps
// Logic of the channel inside ngspice's d_cosim, with a per-edge log for the channel bench.
module channel_cosim (
    input  logic [14:0] in_bits,   // clk_ss mclk rst_n d8 test_en word_p[4:0] word_n[4:0]
    output logic [17:0] out_bits   // dout[15:0] dout_strobe test_sdo
);

    logic clk_ss, mclk, rst_n, d8, test_en;
    logic [4:0] word_p, word_n;
    assign {clk_ss, mclk, rst_n, d8, test_en, word_p, word_n} = in_bits;

    logic [15:0] dout;
    logic dout_strobe, test_sdo;
    pintail_logic logic_top (.clk_ss, .mclk, .rst_n, .d8, .test_en, .word_p, .word_n, .dout, .dout_strobe, .test_sdo);
    assign out_bits = {dout, dout_strobe, test_sdo};

    // One line per rising clk_ss, after the edge's updates: time in ns, both advances,
    // whether they count, the frame marker, the late flag, edges of the last period, dout.
    integer log_file;
    initial log_file = $fopen("cosim.log", "w");
    always @(posedge clk_ss)
        $fstrobe(log_file, "%0.4f %0d %0d %0d %0d %0d %0d %0d", $realtime, logic_top.advance_p, logic_top.advance_n,
                 logic_top.valid_p & logic_top.valid_n, logic_top.frame_start, logic_top.late, logic_top.edges,
                 $signed(dout));

endmodule
