* mismatch: one sample of the core over 9 DC points, stepped in one transient
.param release=2.5u
.include fixture_supply.spice
.include loads_shifters.spice

* The input steps within one run, so every point sees the same drawn devices.
* The MEMS source is 1.54 times the pin amplitude because of the divider at the pins.
vmems_p mems_p 0 pwl(0 0 3.0000e-06 0 3.0010e-06 -0.19250 3.8000e-06 -0.19250 3.8010e-06 -0.14438 4.6000e-06 -0.14438 4.6010e-06 -0.09625 5.4000e-06 -0.09625 5.4010e-06 -0.04813 6.2000e-06 -0.04813 6.2010e-06 0.00000 7.0000e-06 0.00000 7.0010e-06 0.04813 7.8000e-06 0.04813 7.8010e-06 0.09625 8.6000e-06 0.09625 8.6010e-06 0.14438 9.4000e-06 0.14438 9.4010e-06 0.19250 1.0200e-05 0.19250)
vmems_n mems_n 0 pwl(0 0 3.0000e-06 0 3.0010e-06 0.19250 3.8000e-06 0.19250 3.8010e-06 0.14438 4.6000e-06 0.14438 4.6010e-06 0.09625 5.4000e-06 0.09625 5.4010e-06 0.04813 6.2000e-06 0.04813 6.2010e-06 -0.00000 7.0000e-06 -0.00000 7.0010e-06 -0.04813 7.8000e-06 -0.04813 7.8010e-06 -0.09625 8.6000e-06 -0.09625 8.6010e-06 -0.14438 9.4000e-06 -0.14438 9.4010e-06 -0.19250 1.0200e-05 -0.19250)

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
* reltol 5e-3 gave the same Kvco as 1e-3 within 0.015% on samples 1 to 3 at slow (design notes).
.options klu gmin=1e-15 reltol=5e-3
.tran 1n 1.0200e-05
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=2.9900e-06
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=2.9900e-06
.control
set filetype=binary
run
write mismatch.raw v(inp) v(inn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pp5) v(pp6) v(pp7) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5) v(pn6) v(pn7) v(np0) v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(nn0) v(nn1) v(nn2) v(nn3) v(nn4) v(nn5) v(nn6) v(nn7)
quit
.endc
.end
