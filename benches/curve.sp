* curve: ring frequencies of the core over DC input
.param release=3u
.include ../spice/core.spice
.include ../spice/readout.spice
.include fixture_core.spice

* Stepped differential input. The MEMS source is twice the pin amplitude because of the capacitive
* divider of the MEMS and the input pin; the post script reads the real pin voltage.
vmems_p mems_p 0 pwl(0 0 3.5000e-06 0 3.5010e-06 -0.25000 4.8000e-06 -0.25000 4.8010e-06 -0.20833 6.1000e-06 -0.20833 6.1010e-06 -0.16667 7.4000e-06 -0.16667 7.4010e-06 -0.12500 8.7000e-06 -0.12500 8.7010e-06 -0.08333 1.0000e-05 -0.08333 1.0001e-05 -0.04167 1.1300e-05 -0.04167 1.1301e-05 0.00000 1.2600e-05 0.00000 1.2601e-05 0.04167 1.3900e-05 0.04167 1.3901e-05 0.08333 1.5200e-05 0.08333 1.5201e-05 0.12500 1.6500e-05 0.12500 1.6501e-05 0.16667 1.7800e-05 0.16667 1.7801e-05 0.20833 1.9100e-05 0.20833 1.9101e-05 0.25000 2.0400e-05 0.25000)
vmems_n mems_n 0 pwl(0 0 3.5000e-06 0 3.5010e-06 0.25000 4.8000e-06 0.25000 4.8010e-06 0.20833 6.1000e-06 0.20833 6.1010e-06 0.16667 7.4000e-06 0.16667 7.4010e-06 0.12500 8.7000e-06 0.12500 8.7010e-06 0.08333 1.0000e-05 0.08333 1.0001e-05 0.04167 1.1300e-05 0.04167 1.1301e-05 -0.00000 1.2600e-05 -0.00000 1.2601e-05 -0.04167 1.3900e-05 -0.04167 1.3901e-05 -0.08333 1.5200e-05 -0.08333 1.5201e-05 -0.12500 1.6500e-05 -0.12500 1.6501e-05 -0.16667 1.7800e-05 -0.16667 1.7801e-05 -0.20833 1.9100e-05 -0.20833 1.9101e-05 -0.25000 2.0400e-05 -0.25000)

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15 interp
.tran 0.2n 2.0400e-05
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.control
set filetype=binary
run
write curve.raw v(inp) v(inn) v(pp0) v(pn0) v(np0) v(nn0) v(top_p) v(top_n)
.endc
.end
