* curve: ring frequencies of the core over DC input
.param release=3u
.include ../spice/core.spice
.include fixture_supply.spice
.include loads_shifters.spice

* Stepped differential input. The MEMS source is 1.54 times the pin amplitude because of the
* capacitive divider of the MEMS and the input pin; the post script reads the real pin voltage.
vmems_p mems_p 0 pwl(0 0 3.5000e-06 0 3.5010e-06 -0.19250 4.8000e-06 -0.19250 4.8010e-06 -0.16042 6.1000e-06 -0.16042 6.1010e-06 -0.12833 7.4000e-06 -0.12833 7.4010e-06 -0.09625 8.7000e-06 -0.09625 8.7010e-06 -0.06417 1.0000e-05 -0.06417 1.0001e-05 -0.03208 1.1300e-05 -0.03208 1.1301e-05 0.00000 1.2600e-05 0.00000 1.2601e-05 0.03208 1.3900e-05 0.03208 1.3901e-05 0.06417 1.5200e-05 0.06417 1.5201e-05 0.09625 1.6500e-05 0.09625 1.6501e-05 0.12833 1.7800e-05 0.12833 1.7801e-05 0.16042 1.9100e-05 0.16042 1.9101e-05 0.19250 2.0400e-05 0.19250)
vmems_n mems_n 0 pwl(0 0 3.5000e-06 0 3.5010e-06 0.19250 4.8000e-06 0.19250 4.8010e-06 0.16042 6.1000e-06 0.16042 6.1010e-06 0.12833 7.4000e-06 0.12833 7.4010e-06 0.09625 8.7000e-06 0.09625 8.7010e-06 0.06417 1.0000e-05 0.06417 1.0001e-05 0.03208 1.1300e-05 0.03208 1.1301e-05 -0.00000 1.2600e-05 -0.00000 1.2601e-05 -0.03208 1.3900e-05 -0.03208 1.3901e-05 -0.06417 1.5200e-05 -0.06417 1.5201e-05 -0.09625 1.6500e-05 -0.09625 1.6501e-05 -0.12833 1.7800e-05 -0.12833 1.7801e-05 -0.16042 1.9100e-05 -0.16042 1.9101e-05 -0.19250 2.0400e-05 -0.19250)

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15
.tran 1n 2.0400e-05
.meas tran gate_offset_p_mv find par('(v(inp)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.meas tran gate_offset_n_mv find par('(v(inn)-v(xcore.xbias.vcm))*1000') at=3.4900e-06
.control
set filetype=binary
run
write curve.raw v(inp) v(inn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pp5) v(pp6) v(pp7) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5) v(pn6) v(pn7) v(np0) v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(nn0) v(nn1) v(nn2) v(nn3) v(nn4) v(nn5) v(nn6) v(nn7) v(top_p) v(top_n) v(vdd) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
quit
.endc
.end
