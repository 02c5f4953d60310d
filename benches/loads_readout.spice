* The rings' readout and the samplers' inputs as loads
xreadout vdd rst_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ gp3 gp2 gp1 gp0 extr_p extf_p gn3 gn2 gn1 gn0 extr_n extf_n vss readout

* sampler inputs and wire
cload_p gp3 0 5f
cload_p2 gp2 0 5f
cload_p1 gp1 0 5f
cload_p0 gp0 0 5f
cload_extr_p extr_p 0 5f
cload_extf_p extf_p 0 5f
cload_n gn3 0 5f
cload_n2 gn2 0 5f
cload_n1 gn1 0 5f
cload_n0 gn0 0 5f
cload_extr_n extr_n 0 5f
cload_extf_n extf_n 0 5f
