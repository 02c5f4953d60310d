v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=d[8:1]}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=clk_ss}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_stdcells/xor2_1.sym} 0 0 0 0 {name=xg1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=d[1]}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=d[2]}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=x1}
T {kit xor2_1, level 1} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 260 0 0 0 {name=xg2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l4 sig_type=std_logic lab=d[3]}
C {devices/lab_pin.sym} 200 20 0 0 {name=l5 sig_type=std_logic lab=d[4]}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=x2}
T {kit xor2_1, level 1} 300 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 520 0 0 0 {name=xg3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l7 sig_type=std_logic lab=d[5]}
C {devices/lab_pin.sym} 460 20 0 0 {name=l8 sig_type=std_logic lab=d[6]}
C {devices/lab_pin.sym} 580 0 0 1 {name=l9 sig_type=std_logic lab=x3}
T {kit xor2_1, level 1} 560 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 780 0 0 0 {name=xg4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l10 sig_type=std_logic lab=d[7]}
C {devices/lab_pin.sym} 720 20 0 0 {name=l11 sig_type=std_logic lab=d[8]}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=x4}
T {kit xor2_1, level 1} 820 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1040 0 0 0 {name=xg5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 980 20 0 0 {name=l14 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l15 sig_type=std_logic lab=y1}
T {kit xor2_1, level 2} 1080 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1300 0 0 0 {name=xg6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l16 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l17 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l18 sig_type=std_logic lab=y2}
T {kit xor2_1, level 2} 1340 40 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 0 260 0 0 {name=xg7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 240 0 0 {name=l19 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} -60 280 0 0 {name=l20 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 60 260 0 1 {name=l21 sig_type=std_logic lab=parity}
T {kit xor2_1, level 3} 40 300 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 260 260 0 0 {name=xclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 220 260 0 0 {name=l22 sig_type=std_logic lab=parity}
C {devices/lab_pin.sym} 300 260 0 1 {name=l23 sig_type=std_logic lab=clk_ss}
T {clkbuf_2: about 80 fF of sampler and logic load} 300 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 260 0 0 {name=cw_x1 value=3f m=1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l24 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 520 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 780 260 0 0 {name=cw_x2 value=3f m=1}
C {devices/lab_pin.sym} 780 230 0 0 {name=l26 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 780 290 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1040 260 0 0 {name=cw_x3 value=3f m=1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l28 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 260 0 0 {name=cw_x4 value=3f m=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l30 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=cw_y1 value=4f m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l32 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 520 0 0 {name=cw_y2 value=4f m=1}
C {devices/lab_pin.sym} 260 490 0 0 {name=l34 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 260 550 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 520 0 0 {name=cw_parity value=4f m=1}
C {devices/lab_pin.sym} 520 490 0 0 {name=l36 sig_type=std_logic lab=parity}
C {devices/lab_pin.sym} 520 550 0 0 {name=l37 sig_type=std_logic lab=vss}
T {Wire load: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} 0 820 0 0 0.3 0.3 {}
T {Level 1 nets about 10 um, upper nets about 20 um} 0 860 0 0 0.3 0.3 {}
