* startup: supply ramp with rst_n low, then both rings and the extension's reset state
.param release=3u
.include ../spice/readout.spice
.include fixture_supply.spice
.include loads_readout.spice

vmems_p mems_p 0 0
vmems_n mems_n 0 0

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15
.tran 1n 5u
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=2.99u
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=2.99u
.meas tran extr_p_in_reset find v(extr_p) at=2.9u
.meas tran extf_p_in_reset find v(extf_p) at=2.9u
.meas tran extr_n_in_reset find v(extr_n) at=2.9u
.meas tran extf_n_in_reset find v(extf_n) at=2.9u
.control
set filetype=binary
run
write startup.raw v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pp5) v(pp6) v(pp7) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5) v(pn6) v(pn7) v(np0) v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(nn0) v(nn1) v(nn2) v(nn3) v(nn4) v(nn5) v(nn6) v(nn7) v(extr_p) v(extf_p) v(extr_n) v(extf_n) v(vdd)
quit
.endc
.end
