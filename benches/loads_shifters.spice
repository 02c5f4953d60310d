* Each ring drives its eight level shifters; their outputs see an XOR2 input each (about 5 fF).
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
ctp0 tp0 0 5f
ctp1 tp1 0 5f
ctp2 tp2 0 5f
ctp3 tp3 0 5f
ctp4 tp4 0 5f
ctp5 tp5 0 5f
ctp6 tp6 0 5f
ctp7 tp7 0 5f
ctbp0 tbp0 0 5f
ctbp1 tbp1 0 5f
ctbp2 tbp2 0 5f
ctbp3 tbp3 0 5f
ctbp4 tbp4 0 5f
ctbp5 tbp5 0 5f
ctbp6 tbp6 0 5f
ctbp7 tbp7 0 5f
ctn0 tn0 0 5f
ctn1 tn1 0 5f
ctn2 tn2 0 5f
ctn3 tn3 0 5f
ctn4 tn4 0 5f
ctn5 tn5 0 5f
ctn6 tn6 0 5f
ctn7 tn7 0 5f
ctbn0 tbn0 0 5f
ctbn1 tbn1 0 5f
ctbn2 tbn2 0 5f
ctbn3 tbn3 0 5f
ctbn4 tbn4 0 5f
ctbn5 tbn5 0 5f
ctbn6 tbn6 0 5f
ctbn7 tbn7 0 5f
