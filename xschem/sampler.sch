v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=d}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2x: series pair, balances setup for a falling d} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2x: series pair, balances setup for a falling d} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {min: input stage} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {min: precharge} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2x: fast evaluate ahead of stage 3} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2x: fast evaluate ahead of stage 3} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {min: output stage} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 240 260 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 280 290 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {min: slow against the evaluate race} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 540 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {min: output stage} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 760 260 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {drives 10 fF of logic} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {drives 10 fF of logic} 1080 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 260 0 0 {name=cw_first value=2f m=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l45 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=cw_second value=2f m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l47 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 0 550 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 520 0 0 {name=cw_qb value=2f m=1}
C {devices/lab_pin.sym} 260 490 0 0 {name=l49 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 260 550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Wire load: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} 0 820 0 0 0.3 0.3 {}
