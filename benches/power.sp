* power: the channel's analog blocks on one supply at zero input, over whole master periods
.include ../spice/core.spice
.include ../spice/readout.spice
.include ../spice/clock.spice
.param release=3u period=325.52n code=16

vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
vss vss 0 0
ibias 0 ibias pwl(0 0 1u 2u)
rbias ibias 0 100meg
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rreset reset_source rst_n 1k
vmclk mclk_source 0 pulse(0 {vdd} 1.2u 1n 1n {period/2-1n} {period})
rmclk mclk_source mclk 200
* code 16, the middle of the range, near the code that the search picks at typical
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

cmems_p mems_p inp 1p
cmems_n mems_n inn 1p
vmems_p mems_p 0 0
vmems_n mems_n 0 0

* the blocks of channel.spice, placed here so that the gate probe reaches the core as drawn
xcore vdd inp inn ibias rst_n top_p top_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss core
xreadout vdd rst_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ gp3 gp2 gp1 gp0 extr_p extf_p gn3 gn2 gn1 gn0 extr_n extf_n vss readout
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
* logic input pins and wire
cload_clk clk_ss 0 20f
cload_d8 d8 0 5f
cload_p5 wp5 0 10f
cload_p4 wp4 0 10f
cload_p3 wp3 0 10f
cload_p2 wp2 0 10f
cload_p1 wp1 0 10f
cload_p0 wp0 0 10f
cload_n5 wn5 0 10f
cload_n4 wn4 0 10f
cload_n3 wn3 0 10f
cload_n2 wn2 0 10f
cload_n1 wn1 0 10f
cload_n0 wn0 0 10f

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15
.tran 1n 4.95u
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=2.99u
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=2.99u
.meas tran power_uw avg par('-v(vdd_source)*i(vsupply)*1e6') from=3.6u to=4.902u
.end
