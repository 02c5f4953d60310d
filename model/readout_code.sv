`timescale 1ns/1ps
// Ring positions as the readout encodes them, shared by the model and the decoder's cases
package readout_code;

    // stage outputs t[7:0] at position b of the Johnson sequence
    function automatic logic [7:0] johnson(input integer b);
        logic [7:0] t;
        for (int k = 0; k < 8; k++)
            t[k] = (b < 8) ? (k < b) : (k >= b - 8);
        return t;
    endfunction

    // the Gray encoder: g3 = t7, g2 = t3, g1 = t1 ^ t5, g0 = t0 ^ t2 ^ t4 ^ t6
    function automatic logic [3:0] gray_of(input logic [7:0] t);
        return {t[7], t[3], t[1] ^ t[5], t[0] ^ t[2] ^ t[4] ^ t[6]};
    endfunction

endpackage
