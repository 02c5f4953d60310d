`timescale 1ns/1ps
// Second-order CIC decimator by 8. Two integrators run at every sampling edge; at each frame
// start the second is sampled and passed through two differentiators at the frame rate. All
// arithmetic wraps at 16 bits, which a CIC tolerates because the output needs only 12.
module cic2 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [5:0] difference,
    input  logic              difference_valid,
    input  logic              frame_start,
    output logic       [15:0] dout,
    output logic              dout_strobe
);

    logic [15:0] integrator1, integrator2;
    logic [15:0] sampled, comb1, comb1_last;
    logic [2:0]  strobe_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1  <= '0;
            integrator2  <= '0;
            sampled      <= '0;
            comb1        <= '0;
            comb1_last   <= '0;
            dout         <= '0;
            dout_strobe  <= 1'b0;
            strobe_count <= '0;
        end else begin
            if (difference_valid) begin
                integrator1 <= integrator1 + {{10{difference[5]}}, difference};
                integrator2 <= integrator2 + integrator1;
            end

            // differentiators at the frame rate
            if (frame_start) begin
                sampled      <= integrator2;
                comb1        <= integrator2 - sampled;
                comb1_last   <= comb1;
                dout         <= comb1 - comb1_last;
                // High through the next rising mclk, where dout is read, and low again from the
                // frame's first edge, so each new output still gives a rising edge.
                dout_strobe  <= 1'b1;
                strobe_count <= 3'd6;
            end else if (strobe_count != 0) begin
                strobe_count <= strobe_count - 1'b1;
            end else begin
                dout_strobe <= 1'b0;
            end
        end
    end

endmodule
