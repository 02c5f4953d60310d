* power: the channel's analog blocks on one supply at zero input, over whole master periods
.include ../spice/readout.spice
.include ../spice/clock.spice
.include ../spice/channel.spice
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
* Code 16 draws about 1.4 times the IDAC current of the codes that the search picks (8 to 10),
* so the figure errs high.
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

cmems_p mems_p inp 1p
cmems_n mems_n inn 1p
vmems_p mems_p 0 0
vmems_n mems_n 0 0

xchannel vdd inp inn ibias mclk rst_n code4 code3 code2 code1 code0 clk_ss d8
+ wp5 wp4 wp3 wp2 wp1 wp0 wn5 wn4 wn3 wn2 wn1 wn0 vss channel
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
.meas tran gate_offset_p_mv find par('(v(inp)-v(xchannel.xcore.xbias_vcm))*1000') at=2.99u
.meas tran gate_offset_n_mv find par('(v(inn)-v(xchannel.xcore.xbias_vcm))*1000') at=2.99u
.meas tran power_uw avg par('-v(vdd_source)*i(vsupply)*1e6') from=3.6u to=4.902u
.end
