* noise: input-referred noise of the core's transconductor and degeneration, from .noise

vsupply vdd 0 {vdd}
vss vss 0 0
* Half of the chip's 2 uA reference reaches cm_bias; the other half feeds the IDAC.
ibias 0 ibias 1u
vreset rst_n 0 {vdd}

xcore vdd inp inn ibias rst_n top_p top_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss core

* Differential drive about vcm. The ring supply nodes carry the signal current into the rings,
* so their difference is the output; GM noise reaches it by the same path as the signal.
vdiff diff 0 dc 0 ac 1
bdrive_p inp 0 v = v(xcore.xbias.vcm) + 0.5 * v(diff)
bdrive_n inn 0 v = v(xcore.xbias.vcm) - 0.5 * v(diff)

.noise v(top_n, top_p) vdiff dec 20 10 100k 1
.control
run
setplot noise1
write noise.raw all
quit
.endc
.end
