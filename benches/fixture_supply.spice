* Supply, reference, reset, MEMS halves and the core, shared by the benches of the core
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
cdecouple vdd 0 1n
vss vss 0 0

* Half of the chip's 2 uA reference reaches cm_bias; the other half feeds the IDAC.
ibias 0 ibias pwl(0 0 1u 1u)
rbias ibias 0 100meg
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rreset reset_source rst_n 1k

* MEMS halves of 1 pF
cmems_p mems_p inp 1p
cmems_n mems_n inn 1p

xcore vdd inp inn ibias rst_n top_p top_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss core
