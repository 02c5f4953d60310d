`timescale 1ns/1ps
// Test-mode counters for the delay-line code search and Kvco. Over a window of 64 master
// periods we gather two sticky flags (tap d8 late at a falling mclk edge, a period without
// exactly eight sampling edges) and the ring steps of each ring, then shift the frame out on
// test_sdo, one bit per rising mclk, during the next window.
module test_counters (
    input  logic        clk_ss,
    input  logic        mclk,
    input  logic        rst_ss_n,
    input  logic        rst_m_n,
    input  logic        d8,
    input  logic        frame_start,
    input  logic [4:0]  advance_p,
    input  logic [4:0]  advance_n,
    input  logic        advance_valid,
    input  logic        test_en,
    output logic        late,          // d8 still low at the last falling mclk edge
    output logic [3:0]  edges,         // sampling edges in the last complete master period
    output logic        test_sdo
);

    localparam int FRAME_BITS = 64;

    // late detector, falling mclk
    always_ff @(negedge mclk or negedge rst_m_n) begin
        if (!rst_m_n) late <= 1'b0;
        else          late <= ~d8;
    end

    // late flag into the sampling-clock domain
    logic late_meta, late_ss;
    always_ff @(posedge clk_ss or negedge rst_ss_n) begin
        if (!rst_ss_n) {late_ss, late_meta} <= '0;
        else           {late_ss, late_meta} <= {late_meta, late};
    end

    // edges per master period
    logic [3:0] edge_count;
    logic       edges_known;
    always_ff @(posedge clk_ss or negedge rst_ss_n) begin
        if (!rst_ss_n) begin
            edge_count  <= '0;
            edges       <= '0;
            edges_known <= 1'b0;
        end else if (frame_start) begin
            edges       <= edge_count + 1'b1;
            edges_known <= 1'b1;
            edge_count  <= '0;
        end else if (edge_count != 4'hf) begin
            edge_count <= edge_count + 1'b1;
        end
    end

    // window of 64 periods
    logic [5:0]  period;
    logic        late_sticky, edge_sticky;
    logic [15:0] steps_p, steps_n;
    logic [FRAME_BITS-1:0] snapshot;
    logic        snapshot_toggle;
    always_ff @(posedge clk_ss or negedge rst_ss_n) begin
        if (!rst_ss_n) begin
            period          <= '0;
            late_sticky     <= 1'b0;
            edge_sticky     <= 1'b0;
            steps_p         <= '0;
            steps_n         <= '0;
            snapshot        <= '0;
            snapshot_toggle <= 1'b0;
        end else begin
            if (frame_start && period == 6'd63) begin
                snapshot        <= {4'b1010, late_sticky, edge_sticky, 2'b00, steps_p, steps_n, 24'd0};
                snapshot_toggle <= ~snapshot_toggle;
                late_sticky     <= late_ss;
                edge_sticky     <= edges_known && (edge_count + 1'b1 != 4'd8);
                // the advance of this edge opens the new sums, or one edge a window is lost
                steps_p         <= advance_valid ? {11'd0, advance_p} : '0;
                steps_n         <= advance_valid ? {11'd0, advance_n} : '0;
            end else begin
                if (late_ss) late_sticky <= 1'b1;
                if (frame_start && edges_known && edge_count + 1'b1 != 4'd8) edge_sticky <= 1'b1;
                if (advance_valid) begin
                    steps_p <= steps_p + advance_p;
                    steps_n <= steps_n + advance_n;
                end
            end
            if (frame_start) period <= period + 1'b1;
        end
    end

    // Shift-out on mclk. The snapshot holds for a whole window, so it is loaded without
    // a synchroniser of its own once the toggle has crossed.
    logic [2:0] toggle_sync;
    logic [FRAME_BITS-1:0] shifter;
    always_ff @(posedge mclk or negedge rst_m_n) begin
        if (!rst_m_n) begin
            toggle_sync <= '0;
            shifter     <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], snapshot_toggle};
            if (toggle_sync[2] != toggle_sync[1]) shifter <= snapshot;
            else                                  shifter <= {shifter[FRAME_BITS-2:0], 1'b0};
        end
    end

    assign test_sdo = test_en & shifter[FRAME_BITS-1];

endmodule
