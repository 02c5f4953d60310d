* pintail-mic clock generator: IDAC, delay line and XOR tree
.subckt clock vdd ibias mclk code4 code3 code2 code1 code0 clk_ss d8 vss
xidac vdd ibias code4 code3 code2 code1 code0 bn bp vss idac
xline vdd mclk bn bp d8 d7 d6 d5 d4 d3 d2 d1 vss delay_line
xtree vdd d8 d7 d6 d5 d4 d3 d2 d1 clk_ss vss xor_tree
.ends clock
