* pintail-mic channel: core, readout, samplers and clock generator
.subckt channel vdd inp inn ibias mclk rst_n code4 code3 code2 code1 code0 clk_ss d8
+ wp5 wp4 wp3 wp2 wp1 wp0 wn5 wn4 wn3 wn2 wn1 wn0 vss
xcore vdd inp inn ibias rst_n top_p top_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss core
xreadout vdd rst_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ gp3 gp2 gp1 gp0 extr_p extf_p gn3 gn2 gn1 gn0 extr_n extf_n vss readout

* samplers
xs_p5 vdd extr_p clk_ss wp5 vss sampler
xs_p4 vdd extf_p clk_ss wp4 vss sampler
xs_p3 vdd gp3 clk_ss wp3 vss sampler
xs_p2 vdd gp2 clk_ss wp2 vss sampler
xs_p1 vdd gp1 clk_ss wp1 vss sampler
xs_p0 vdd gp0 clk_ss wp0 vss sampler
xs_n5 vdd extr_n clk_ss wn5 vss sampler
xs_n4 vdd extf_n clk_ss wn4 vss sampler
xs_n3 vdd gn3 clk_ss wn3 vss sampler
xs_n2 vdd gn2 clk_ss wn2 vss sampler
xs_n1 vdd gn1 clk_ss wn1 vss sampler
xs_n0 vdd gn0 clk_ss wn0 vss sampler

xclock vdd ibias mclk code4 code3 code2 code1 code0 clk_ss d8 vss clock
.ends channel
