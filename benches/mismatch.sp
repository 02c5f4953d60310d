* mismatch: one sample of the core over 9 DC points, stepped in one transient
.param release=3u
.include ../spice/core.spice
.include ../spice/readout.spice
.include fixture_core.spice

* The input steps within one run, so every point sees the same drawn devices.
* The MEMS source is twice the pin amplitude because of the divider at the pins.
vmems_p mems_p 0 pwl(0 0 3.5000e-06 0 3.5010e-06 -0.25000 4.5000e-06 -0.25000 4.5010e-06 -0.18750 5.5000e-06 -0.18750 5.5010e-06 -0.12500 6.5000e-06 -0.12500 6.5010e-06 -0.06250 7.5000e-06 -0.06250 7.5010e-06 0.00000 8.5000e-06 0.00000 8.5010e-06 0.06250 9.5000e-06 0.06250 9.5010e-06 0.12500 1.0500e-05 0.12500 1.0501e-05 0.18750 1.1500e-05 0.18750 1.1501e-05 0.25000 1.2500e-05 0.25000)
vmems_n mems_n 0 pwl(0 0 3.5000e-06 0 3.5010e-06 0.25000 4.5000e-06 0.25000 4.5010e-06 0.18750 5.5000e-06 0.18750 5.5010e-06 0.12500 6.5000e-06 0.12500 6.5010e-06 0.06250 7.5000e-06 0.06250 7.5010e-06 -0.00000 8.5000e-06 -0.00000 8.5010e-06 -0.06250 9.5000e-06 -0.06250 9.5010e-06 -0.12500 1.0500e-05 -0.12500 1.0501e-05 -0.18750 1.1500e-05 -0.18750 1.1501e-05 -0.25000 1.2500e-05 -0.25000)

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15 interp
.tran 0.2n 1.2500e-05
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.control
set filetype=binary
run
write mismatch.raw v(inp) v(inn) v(pp0) v(pn0) v(np0) v(nn0)
.endc
.end
