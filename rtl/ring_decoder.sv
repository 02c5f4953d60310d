`timescale 1ns/1ps
// Phase advance of one ring per sampling edge, from its sampled Gray word and extension bit.
// The Gray word gives the ring's position b (0..15) within a cycle, and ext xor g3 its cycle
// parity, so a 5-bit position wraps every two cycles and the advance per edge resolves up to
// 31 steps. Near the extension's toggle point the sampled ext may be stale; there we pick the
// candidate advance nearest to that of the same slot one master period earlier.
module ring_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] word,      // {ext, g3, g2, g1, g0}, as sampled
    input  logic       word_valid,
    input  logic [2:0] slot,      // edge index within the master period
    output logic [4:0] advance,   // steps since the previous edge
    output logic       valid      // advance holds a real step count
);

    logic [3:0] position;
    logic       parity;
    logic       in_window;
    logic [4:0] raw_position;
    logic [4:0] last_position;
    logic       seeded;
    logic [4:0] history [8];
    logic [3:0] short_advance;
    logic [4:0] long_advance;
    logic [4:0] resolved;
    logic [5:0] distance_short;
    logic [5:0] distance_long;

    // Gray to binary
    assign position = {word[3], ^word[3:2], ^word[3:1], ^word[3:0]};

    assign parity       = word[4] ^ word[3];
    assign raw_position = {parity, position};

    // The extension flip-flop toggles when g3 rises (position 7 to 8); a sampler may still see
    // the old ext for a short time after, so positions 8 and 9 do not trust it.
    assign in_window = (position == 4'd8) || (position == 4'd9);

    assign short_advance = position - last_position[3:0];

    function automatic logic [5:0] distance(input logic [4:0] a, input logic [4:0] b);
        return (a > b) ? {1'b0, a - b} : {1'b0, b - a};
    endfunction

    always_comb begin
        distance_short = distance({1'b0, short_advance}, history[slot]);
        distance_long  = distance({1'b1, short_advance}, history[slot]);
        if (in_window)
            resolved = (distance_short <= distance_long) ? {1'b0, short_advance} : {1'b1, short_advance};
        else
            resolved = raw_position - last_position;
    end

    // Seed from the first sample after reset that lies outside the window; it adds nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_position <= '0;
            seeded        <= 1'b0;
            advance       <= '0;
            valid         <= 1'b0;
            for (int i = 0; i < 8; i++) history[i] <= '0;
        end else if (!word_valid) begin
            advance <= '0;
            valid   <= 1'b0;
        end else if (!seeded) begin
            advance <= '0;
            valid   <= 1'b0;
            if (!in_window) begin
                last_position <= raw_position;
                seeded        <= 1'b1;
            end
        end else begin
            advance       <= resolved;
            valid         <= 1'b1;
            last_position <= last_position + resolved;
            history[slot] <= resolved;
        end
    end

endmodule
