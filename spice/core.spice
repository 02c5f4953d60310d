* pintail-mic core: both transconductor halves, their bias and both rings (the drawn block)
.subckt core vdd inp inn ibias rst_n top_p top_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 vss
xgm_p vdd inp top_p vss gm_half
xgm_n vdd inn top_n vss gm_half
xbias vdd ibias rst_n inp inn vss cm_bias
xring_p top_p vss pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0 ring
xring_n top_n vss np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0 ring
.ends core
