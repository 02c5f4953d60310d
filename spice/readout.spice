* pintail-mic readout of both rings: level shifters and Gray encoders with extension
.subckt readout vdd rst_n
+ pp7 pp6 pp5 pp4 pp3 pp2 pp1 pp0 pn7 pn6 pn5 pn4 pn3 pn2 pn1 pn0
+ np7 np6 np5 np4 np3 np2 np1 np0 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ gp3 gp2 gp1 gp0 extr_p extf_p gn3 gn2 gn1 gn0 extr_n extf_n vss

xls_p0 vdd pp0 pn0 tp0 tbp0 vss level_shifter
xls_p1 vdd pp1 pn1 tp1 tbp1 vss level_shifter
xls_p2 vdd pp2 pn2 tp2 tbp2 vss level_shifter
xls_p3 vdd pp3 pn3 tp3 tbp3 vss level_shifter
xls_p4 vdd pp4 pn4 tp4 tbp4 vss level_shifter
xls_p5 vdd pp5 pn5 tp5 tbp5 vss level_shifter
xls_p6 vdd pp6 pn6 tp6 tbp6 vss level_shifter
xls_p7 vdd pp7 pn7 tp7 tbp7 vss level_shifter
xls_n0 vdd np0 nn0 tn0 tbn0 vss level_shifter
xls_n1 vdd np1 nn1 tn1 tbn1 vss level_shifter
xls_n2 vdd np2 nn2 tn2 tbn2 vss level_shifter
xls_n3 vdd np3 nn3 tn3 tbn3 vss level_shifter
xls_n4 vdd np4 nn4 tn4 tbn4 vss level_shifter
xls_n5 vdd np5 nn5 tn5 tbn5 vss level_shifter
xls_n6 vdd np6 nn6 tn6 tbn6 vss level_shifter
xls_n7 vdd np7 nn7 tn7 tbn7 vss level_shifter

* The unused level-shifter outputs each drive an inv_2, whose input matches an XOR2 input,
* so both sides carry equal loads. Stage 7's complement clocks the second extension flip-flop.
xdummy_p0 tbp0 vss vss vdd vdd dummy_p0 sky130_fd_sc_hd__inv_2
xdummy_p1 tbp1 vss vss vdd vdd dummy_p1 sky130_fd_sc_hd__inv_2
xdummy_p2 tbp2 vss vss vdd vdd dummy_p2 sky130_fd_sc_hd__inv_2
xdummy_p3 tbp3 vss vss vdd vdd dummy_p3 sky130_fd_sc_hd__inv_2
xdummy_p4 tbp4 vss vss vdd vdd dummy_p4 sky130_fd_sc_hd__inv_2
xdummy_p5 tbp5 vss vss vdd vdd dummy_p5 sky130_fd_sc_hd__inv_2
xdummy_p6 tbp6 vss vss vdd vdd dummy_p6 sky130_fd_sc_hd__inv_2
xdummy_n0 tbn0 vss vss vdd vdd dummy_n0 sky130_fd_sc_hd__inv_2
xdummy_n1 tbn1 vss vss vdd vdd dummy_n1 sky130_fd_sc_hd__inv_2
xdummy_n2 tbn2 vss vss vdd vdd dummy_n2 sky130_fd_sc_hd__inv_2
xdummy_n3 tbn3 vss vss vdd vdd dummy_n3 sky130_fd_sc_hd__inv_2
xdummy_n4 tbn4 vss vss vdd vdd dummy_n4 sky130_fd_sc_hd__inv_2
xdummy_n5 tbn5 vss vss vdd vdd dummy_n5 sky130_fd_sc_hd__inv_2
xdummy_n6 tbn6 vss vss vdd vdd dummy_n6 sky130_fd_sc_hd__inv_2

xenc_p vdd tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 tbp7 rst_n gp3 gp2 gp1 gp0 extr_p extf_p vss gray_encoder
xenc_n vdd tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 tbn7 rst_n gn3 gn2 gn1 gn0 extr_n extf_n vss gray_encoder
.ends readout
