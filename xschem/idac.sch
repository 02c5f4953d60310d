v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=code[4:0]}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=bn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=bp}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=2 L=4: shared 1 uA reference diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MBASE_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=base_switch}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit W=2 L=4 as the reference} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MBASE_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=base_switch}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {always on: same drain path as the switched branches} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MBIT4_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=bit4_switch}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one of two units} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBIT4_2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=bit4_switch}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one of two units} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MBIT4_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=bit4_switch}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {min switch, uA only} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MBIT3_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=bit3_switch}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit W=2 L=4 as the reference} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MBIT3_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 240 260 0 0 {name=l30 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 280 290 0 1 {name=l31 sig_type=std_logic lab=bit3_switch}
C {devices/lab_pin.sym} 280 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {min switch, uA only} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MBIT2_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l33 sig_type=std_logic lab=bit2_switch}
C {devices/lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 290 0 1 {name=l35 sig_type=std_logic lab=bit2_1}
C {devices/lab_pin.sym} 540 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 units in series: 1/2 of a unit} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MBIT2_2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l37 sig_type=std_logic lab=bit2_1}
C {devices/lab_pin.sym} 760 260 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 800 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2 units in series: 1/2 of a unit} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MBIT2_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l42 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l43 sig_type=std_logic lab=bit2_switch}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {min switch, uA only} 1080 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MBIT1_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=bit1_switch}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l47 sig_type=std_logic lab=bit1_1}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {4 units in series: 1/4 of a unit} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MBIT1_2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=bit1_1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=bit1_2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {4 units in series: 1/4 of a unit} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MBIT1_3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l53 sig_type=std_logic lab=bit1_2}
C {devices/lab_pin.sym} 240 520 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 550 0 1 {name=l55 sig_type=std_logic lab=bit1_3}
C {devices/lab_pin.sym} 280 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4 units in series: 1/4 of a unit} 300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MBIT1_4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l57 sig_type=std_logic lab=bit1_3}
C {devices/lab_pin.sym} 500 520 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 550 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4 units in series: 1/4 of a unit} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MBIT1_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 760 520 0 0 {name=l62 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 800 550 0 1 {name=l63 sig_type=std_logic lab=bit1_switch}
C {devices/lab_pin.sym} 800 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {min switch, uA only} 820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MBIT0_1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l65 sig_type=std_logic lab=bit0_switch}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l67 sig_type=std_logic lab=bit0_1}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 1080 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MBIT0_2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l69 sig_type=std_logic lab=bit0_1}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l71 sig_type=std_logic lab=bit0_2}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MBIT0_3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=bit0_2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=bit0_3}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MBIT0_4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l77 sig_type=std_logic lab=bit0_3}
C {devices/lab_pin.sym} 240 780 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 810 0 1 {name=l79 sig_type=std_logic lab=bit0_4}
C {devices/lab_pin.sym} 280 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MBIT0_5 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l81 sig_type=std_logic lab=bit0_4}
C {devices/lab_pin.sym} 500 780 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 810 0 1 {name=l83 sig_type=std_logic lab=bit0_5}
C {devices/lab_pin.sym} 540 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MBIT0_6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l85 sig_type=std_logic lab=bit0_5}
C {devices/lab_pin.sym} 760 780 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 800 810 0 1 {name=l87 sig_type=std_logic lab=bit0_6}
C {devices/lab_pin.sym} 800 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MBIT0_7 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l89 sig_type=std_logic lab=bit0_6}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l90 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l91 sig_type=std_logic lab=bit0_7}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l92 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 1080 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MBIT0_8 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l93 sig_type=std_logic lab=bit0_7}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l96 sig_type=std_logic lab=vss}
T {8 units in series: 1/8 of a unit} 1340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MBIT0_SWITCH W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 sig_type=std_logic lab=bit0_switch}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {min switch, uA only} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1040 0 0 {name=MPD W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l101 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l102 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {LVT W=4 L=1: DAC drain headroom at 1.5 V, as the starving pfets} 300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MPM W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l105 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l106 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {LVT, as MPD: 1:1 copy to bn} 560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MND W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l109 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l110 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
T {W=2 L=1: as the starving nfets} 820 1080 0 0 0.2 0.2 {}
T {The small bits are series stacks of the unit, so every ratio rests on one geometry.} 0 1340 0 0 0.3 0.3 {}
