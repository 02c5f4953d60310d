`timescale 1ns/1ps
// One ring's readout as the samplers see it: the Gray word of the phase within a ring cycle and
// the two extension flip-flops. ext_r toggles when t7 rises (position 8) and ext_f when it falls
// (position 0). Both are held at 0 while rst_n is low, and the ring keeps running through reset.
module ring_readout (
    input  logic       rst_n,
    input  real        phase,      // ring phase in cycles, as the level shifters report it
    output logic [5:0] word        // {ext_r, ext_f, g3, g2, g1, g0}
);

    import readout_code::*;

    function automatic integer cycles_below(input real value);
        return $rtoi($floor(value));
    endfunction

    real    released;
    logic   running = 1'b0;
    integer position;
    logic   ext_r, ext_f;

    always @(negedge rst_n) running = 1'b0;
    always @(posedge rst_n) begin
        released = phase;
        running  = 1'b1;
    end

    // toggles since the release: rises of t7 at half cycles, falls at whole cycles
    always @* begin
        position = cycles_below(16.0 * (phase - $floor(phase)));
        if (position > 15) position = 15;
        ext_f = running && ((cycles_below(phase) - cycles_below(released)) % 2 != 0);
        ext_r = running && ((cycles_below(phase - 0.5) - cycles_below(released - 0.5)) % 2 != 0);
        word  = {ext_r, ext_f, gray_of(johnson(position))};
    end

endmodule
