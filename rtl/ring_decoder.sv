`timescale 1ns/1ps
// Phase advance of one ring per sampling edge. The Gray word gives the position b (0..15) within
// a ring cycle, and the cycle parity comes from ext_f for b in 4..11 and from ext_r xor g3
// elsewhere, so each flip-flop is read at least four steps from its own toggle. The two parities
// differ by a constant set at reset release, which is learned once from a word with b in 2..5 or
// 10..13, where both flip-flops are settled for up to two steps of skew in either order.
//
// The window takes every position that is right for two steps of skew, one step less margin than
// b 3, 4, 11 and 12 alone. A ring at exactly twice the master rate is sampled at the same four
// positions every half period, and at some phases none of them falls in that narrower set, so it
// would never seed. With the wide window the first advance comes at most 4 edges after the first
// word at that rate, and at most 20 from 3 to 12 MHz over the delay-line range. Two consecutive
// words cannot seed instead, since the advance between them is known only modulo 16 until the
// constant is, and the readout allows 31.
module ring_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] word,        // {ext_r, ext_f, g3, g2, g1, g0}, as sampled
    input  logic       word_valid,
    output logic [4:0] advance,     // steps since the previous edge
    output logic       valid
);

    logic [3:0] position;
    logic       parity_r, parity_f;
    logic       read_f, both_valid;
    logic       offset, learned;
    logic [4:0] current, last_position;

    // Gray to binary
    assign position = {word[3], ^word[3:2], ^word[3:1], ^word[3:0]};

    assign parity_r   = word[5] ^ word[3];
    assign parity_f   = word[4];
    assign read_f     = position >= 4'd4 && position <= 4'd11;
    assign both_valid = (position >= 4'd2 && position <= 4'd5) || (position >= 4'd10 && position <= 4'd13);
    assign current    = {read_f ? parity_f : parity_r ^ offset, position};

    // No advance until the constant is learned; the seeding word adds nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset        <= 1'b0;
            learned       <= 1'b0;
            last_position <= '0;
            advance       <= '0;
            valid         <= 1'b0;
        end else if (!word_valid) begin
            advance <= '0;
            valid   <= 1'b0;
        end else if (!learned) begin
            advance <= '0;
            valid   <= 1'b0;
            if (both_valid) begin
                offset        <= parity_f ^ parity_r;
                learned       <= 1'b1;
                last_position <= {parity_f, position};
            end
        end else begin
            advance       <= current - last_position;
            valid         <= 1'b1;
            last_position <= current;
        end
    end

endmodule
