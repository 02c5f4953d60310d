* curve: ring frequencies, input-unit headroom and readout spacing over DC input
.param release=3u
.include fixture_supply.spice
.include loads_shifters.spice

* Stepped differential input. The MEMS source is 1.54 times the pin amplitude because of the
* capacitive divider of the MEMS and the input pin; the post script reads the real pin voltage.
vmems_p mems_p 0 pwl(0 0 3.5000e-06 0 3.5010e-06 -0.19250 4.8000e-06 -0.19250 4.8010e-06 -0.16042 6.1000e-06 -0.16042 6.1010e-06 -0.12833 7.4000e-06 -0.12833 7.4010e-06 -0.09625 8.7000e-06 -0.09625 8.7010e-06 -0.06417 1.0000e-05 -0.06417 1.0001e-05 -0.03208 1.1300e-05 -0.03208 1.1301e-05 0.00000 1.2600e-05 0.00000 1.2601e-05 0.03208 1.3900e-05 0.03208 1.3901e-05 0.06417 1.5200e-05 0.06417 1.5201e-05 0.09625 1.6500e-05 0.09625 1.6501e-05 0.12833 1.7800e-05 0.12833 1.7801e-05 0.16042 1.9100e-05 0.16042 1.9101e-05 0.19250 2.0400e-05 0.19250)
vmems_n mems_n 0 pwl(0 0 3.5000e-06 0 3.5010e-06 0.19250 4.8000e-06 0.19250 4.8010e-06 0.16042 6.1000e-06 0.16042 6.1010e-06 0.12833 7.4000e-06 0.12833 7.4010e-06 0.09625 8.7000e-06 0.09625 8.7010e-06 0.06417 1.0000e-05 0.06417 1.0001e-05 0.03208 1.1300e-05 0.03208 1.1301e-05 -0.00000 1.2600e-05 -0.00000 1.2601e-05 -0.03208 1.3900e-05 -0.03208 1.3901e-05 -0.06417 1.5200e-05 -0.06417 1.5201e-05 -0.09625 1.6500e-05 -0.09625 1.6501e-05 -0.12833 1.7800e-05 -0.12833 1.7801e-05 -0.16042 1.9100e-05 -0.16042 1.9101e-05 -0.19250 2.0400e-05 -0.19250)

* The pseudo-resistors are near 1e12 Ohm; ngspice's default gmin would rival them.
.options klu gmin=1e-15
.tran 1n 2.0400e-05

* Gate offsets in mV, read in the control block, since a .meas would be repeated after each unit
* sweep and fail there. ngspice builds a .meas expression into a source like these at this point
* of the netlist, and we keep them here because the curve's time steps move without them.
bgate_offset_p gate_offset_p 0 v = (v(inp) - v(xcore.xbias.vcm)) * 1000
bgate_offset_n gate_offset_n 0 v = (v(inn) - v(xcore.xbias.vcm)) * 1000

* Replica input units, one for each half, apart from the core. They sit at 0 V through the
* curve, and the control block then sets them to each step's bias and sweeps their top.
vunit_sweep unit_sweep 0 pwl(0 0 1 0)
vunit_bulk unit_bulk 0 0
vunit_p_gate unit_p_gate 0 0
vunit_p_source unit_p_source 0 0
eunit_p unit_p_source unit_p_top unit_sweep 0 1
xunit_p unit_p_top unit_p_gate unit_p_source unit_bulk sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2.2 ad=3.335 as=3.335 pd=23.58 ps=23.58
vunit_n_gate unit_n_gate 0 0
vunit_n_source unit_n_source 0 0
eunit_n unit_n_source unit_n_top unit_sweep 0 1
xunit_n unit_n_top unit_n_gate unit_n_source unit_bulk sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2.2 ad=3.335 as=3.335 pd=23.58 ps=23.58

.control
set filetype=binary
run
meas tran gate_offset_p_mv find v(gate_offset_p) at=3.4900e-06
meas tran gate_offset_n_mv find v(gate_offset_n) at=3.4900e-06

let source_p = v(xcore.xgm_p.source)
let source_n = v(xcore.xgm_n.source)
write curve.raw v(inp) v(inn) v(pp0) v(pp1) v(pp2) v(pp3) v(pp4) v(pp5) v(pp6) v(pp7) v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5) v(pn6) v(pn7) v(np0) v(np1) v(np2) v(np3) v(np4) v(np5) v(np6) v(np7) v(nn0) v(nn1) v(nn2) v(nn3) v(nn4) v(nn5) v(nn6) v(nn7) v(top_p) v(top_n) v(vdd) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) source_p source_n

* Unit sweeps
* We sweep each replica in a transient of 2 s with the core's sources held at 0 V, because a DC
* sweep costs about 90 Newton iterations a point with the unpowered core in the circuit. The top
* moves at 1 V/s, so the charging current stays below 1e-12 A. We hold each replica's source at
* its measured level. In the core its resistors would let it rise as the current falls, so the
* margin read here errs low.
alter @vsupply[pwl] = [ 0 0 1 0 ]
alter @ibias[pwl] = [ 0 0 1 0 ]
alter @vreset[pwl] = [ 0 0 1 0 ]
alter @vmems_p[pwl] = [ 0 0 1 0 ]
alter @vmems_n[pwl] = [ 0 0 1 0 ]
alter @vunit_sweep[pwl] = [ 0 0 2 2 ]
set curve = $curplot
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
setplot $curve
let settled = (time ge 3.8e-6 + 1.3e-6 * $step) and (time le 4.8e-6 + 1.3e-6 * $step)
let bulk = mean(v(vdd) * settled) / mean(settled)
let gate_p = mean(v(inp) * settled) / mean(settled)
let gate_n = mean(v(inn) * settled) / mean(settled)
let held_p = mean(source_p * settled) / mean(settled)
let held_n = mean(source_n * settled) / mean(settled)
alter vunit_bulk dc = $&bulk
alter vunit_p_gate dc = $&gate_p
alter vunit_n_gate dc = $&gate_n
alter vunit_p_source dc = $&held_p
alter vunit_n_source dc = $&held_n
tran 10m 2 0 10m
write replica_{$step}.raw v(unit_bulk) v(unit_p_gate) v(unit_p_source) v(unit_p_top) i(eunit_p) v(unit_n_gate) v(unit_n_source) v(unit_n_top) i(eunit_n)
end
quit
.endc
.end
