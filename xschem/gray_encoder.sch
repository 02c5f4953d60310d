v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=t[7:0]}
C {devices/ipin.sym} -400 60 0 0 {name=p7 lab=tb7}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=g[3:0]}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ext_r}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=ext_f}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/xor2_1.sym} 0 0 0 0 {name=x_xor02 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=t[0]}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=t[2]}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=sum02}
C {sky130_stdcells/xor2_1.sym} 0 100 0 0 {name=x_xor46 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 80 0 0 {name=l4 sig_type=std_logic lab=t[4]}
C {devices/lab_pin.sym} -60 120 0 0 {name=l5 sig_type=std_logic lab=t[6]}
C {devices/lab_pin.sym} 60 100 0 1 {name=l6 sig_type=std_logic lab=sum46}
C {sky130_stdcells/xor2_1.sym} 250 50 0 0 {name=x_xor_g0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 190 30 0 0 {name=l7 sig_type=std_logic lab=sum02}
C {devices/lab_pin.sym} 190 70 0 0 {name=l8 sig_type=std_logic lab=sum46}
C {devices/lab_pin.sym} 310 50 0 1 {name=l9 sig_type=std_logic lab=g[0]}
T {two XOR levels on every bit: g0 is the reference path} 400 50 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 0 250 0 0 {name=x_xor15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 230 0 0 {name=l10 sig_type=std_logic lab=t[1]}
C {devices/lab_pin.sym} -60 270 0 0 {name=l11 sig_type=std_logic lab=t[5]}
C {devices/lab_pin.sym} 60 250 0 1 {name=l12 sig_type=std_logic lab=sum15}
C {sky130_stdcells/buf_1.sym} 250 250 0 0 {name=x_buf_g1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 250 0 0 {name=l13 sig_type=std_logic lab=sum15}
C {devices/lab_pin.sym} 290 250 0 1 {name=l14 sig_type=std_logic lab=g[1]}
T {buf_1 after the XOR: matches the second XOR level of g0} 400 250 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 400 0 0 {name=x_buf_t3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 400 0 0 {name=l15 sig_type=std_logic lab=t[3]}
C {devices/lab_pin.sym} 40 400 0 1 {name=l16 sig_type=std_logic lab=t3_delayed}
C {sky130_stdcells/buf_1.sym} 250 400 0 0 {name=x_buf_g2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 400 0 0 {name=l17 sig_type=std_logic lab=t3_delayed}
C {devices/lab_pin.sym} 290 400 0 1 {name=l18 sig_type=std_logic lab=g[2]}
T {two buf_1: about the delay of two XOR2} 400 400 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 550 0 0 {name=x_buf_t7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 550 0 0 {name=l19 sig_type=std_logic lab=t[7]}
C {devices/lab_pin.sym} 40 550 0 1 {name=l20 sig_type=std_logic lab=t7_delayed}
C {sky130_stdcells/buf_1.sym} 250 550 0 0 {name=x_buf_g3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 550 0 0 {name=l21 sig_type=std_logic lab=t7_delayed}
C {devices/lab_pin.sym} 290 550 0 1 {name=l22 sig_type=std_logic lab=g[3]}
T {two buf_1: about the delay of two XOR2} 400 550 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 250 650 0 0 {name=x_clock_r VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 650 0 0 {name=l40 sig_type=std_logic lab=t7_delayed}
C {devices/lab_pin.sym} 290 650 0 1 {name=l41 sig_type=std_logic lab=clock_r}
T {own buf_2 after the g3 chain's first stage: the clock pin sees a sharp edge and the sampler's load stays on g3} 400 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 250 750 0 0 {name=x_extension_r VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 730 0 0 {name=l23 sig_type=std_logic lab=clock_r}
C {devices/lab_pin.sym} 160 750 0 0 {name=l24 sig_type=std_logic lab=next_r}
C {devices/lab_pin.sym} 160 770 0 0 {name=l25 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 340 730 0 1 {name=l26 sig_type=std_logic lab=ext_r}
C {devices/lab_pin.sym} 340 750 0 1 {name=l27 sig_type=std_logic lab=next_r}
T {toggles when t7 rises (position 8), D from Q_N, cleared while rst_n is low} 400 800 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 0 850 0 0 {name=x_buf_tb7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 850 0 0 {name=l42 sig_type=std_logic lab=tb7}
C {devices/lab_pin.sym} 40 850 0 1 {name=l43 sig_type=std_logic lab=tb7_delayed}
T {buf_1 as on t7, so both level-shifter outputs of stage 7 carry one buf_1 input} 400 850 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 250 850 0 0 {name=x_clock_f VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 850 0 0 {name=l44 sig_type=std_logic lab=tb7_delayed}
C {devices/lab_pin.sym} 290 850 0 1 {name=l45 sig_type=std_logic lab=clock_f}
T {buf_2 as on ext_r: a sharp clock edge for the flip-flop} 400 880 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 250 920 0 0 {name=x_extension_f VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 900 0 0 {name=l46 sig_type=std_logic lab=clock_f}
C {devices/lab_pin.sym} 160 920 0 0 {name=l47 sig_type=std_logic lab=next_f}
C {devices/lab_pin.sym} 160 940 0 0 {name=l48 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 340 900 0 1 {name=l49 sig_type=std_logic lab=ext_f}
C {devices/lab_pin.sym} 340 920 0 1 {name=l50 sig_type=std_logic lab=next_f}
T {toggles when tb7 rises (position 0), half a ring cycle from ext_r} 400 920 0 0 0.2 0.2 {}
T {Wire load estimate: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} -400 950 0 0 0.25 0.25 {}
T {inner nets: about 15 um each} -400 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1080 0 0 {name=cw_sum02 m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1050 0 1 {name=l28 sig_type=std_logic lab=sum02}
C {devices/lab_pin.sym} 100 1110 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 1080 0 0 {name=cw_sum46 m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 1050 0 1 {name=l30 sig_type=std_logic lab=sum46}
C {devices/lab_pin.sym} 180 1110 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 1080 0 0 {name=cw_sum15 m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1050 0 1 {name=l32 sig_type=std_logic lab=sum15}
C {devices/lab_pin.sym} 260 1110 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 1080 0 0 {name=cw_t3_delayed m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l34 sig_type=std_logic lab=t3_delayed}
C {devices/lab_pin.sym} 340 1110 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 1080 0 0 {name=cw_t7_delayed m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l36 sig_type=std_logic lab=t7_delayed}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 1080 0 0 {name=cw_next_r m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1050 0 1 {name=l38 sig_type=std_logic lab=next_r}
C {devices/lab_pin.sym} 500 1110 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/capa.sym} 580 1080 0 0 {name=cw_next_f m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l60 sig_type=std_logic lab=next_f}
C {devices/lab_pin.sym} 580 1110 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 1080 0 0 {name=cw_clock_r m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l62 sig_type=std_logic lab=clock_r}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 1080 0 0 {name=cw_clock_f m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 740 1050 0 1 {name=l64 sig_type=std_logic lab=clock_f}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 1080 0 0 {name=cw_tb7_delayed m=1 value=3.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l66 sig_type=std_logic lab=tb7_delayed}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l67 sig_type=std_logic lab=vss}
