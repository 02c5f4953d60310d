v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=mclk}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=bn}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=d[8:1]}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=mclk_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=mclk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {min, pfet 2x for balance} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNC1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=mclk_b}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=mclk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {min: light load on the bench source} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPC2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=mclk_b}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {min, pfet 2x for balance} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNC2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=mclk_b}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {min: drives one buffer input} 820 40 0 0 0.2 0.2 {}
C {delay_buffer.sym} 1040 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l19 sig_type=std_logic lab=d[1]}
C {devices/lab_pin.sym} 940 20 0 0 {name=l20 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 940 40 0 0 {name=l21 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l22 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 1300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l24 sig_type=std_logic lab=d[1]}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l25 sig_type=std_logic lab=d[2]}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l26 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l27 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1400 40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 0 260 0 0 {name=x3}
C {devices/lab_pin.sym} 100 260 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 260 0 0 {name=l30 sig_type=std_logic lab=d[2]}
C {devices/lab_pin.sym} 100 280 0 1 {name=l31 sig_type=std_logic lab=d[3]}
C {devices/lab_pin.sym} -100 280 0 0 {name=l32 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -100 300 0 0 {name=l33 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 100 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 260 260 0 0 {name=x4}
C {devices/lab_pin.sym} 360 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 260 0 0 {name=l36 sig_type=std_logic lab=d[3]}
C {devices/lab_pin.sym} 360 280 0 1 {name=l37 sig_type=std_logic lab=d[4]}
C {devices/lab_pin.sym} 160 280 0 0 {name=l38 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 160 300 0 0 {name=l39 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 360 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 520 260 0 0 {name=x5}
C {devices/lab_pin.sym} 620 260 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 260 0 0 {name=l42 sig_type=std_logic lab=d[4]}
C {devices/lab_pin.sym} 620 280 0 1 {name=l43 sig_type=std_logic lab=d[5]}
C {devices/lab_pin.sym} 420 280 0 0 {name=l44 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 420 300 0 0 {name=l45 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 620 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 780 260 0 0 {name=x6}
C {devices/lab_pin.sym} 880 260 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 260 0 0 {name=l48 sig_type=std_logic lab=d[5]}
C {devices/lab_pin.sym} 880 280 0 1 {name=l49 sig_type=std_logic lab=d[6]}
C {devices/lab_pin.sym} 680 280 0 0 {name=l50 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 680 300 0 0 {name=l51 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 880 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 1040 260 0 0 {name=x7}
C {devices/lab_pin.sym} 1140 260 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 260 0 0 {name=l54 sig_type=std_logic lab=d[6]}
C {devices/lab_pin.sym} 1140 280 0 1 {name=l55 sig_type=std_logic lab=d[7]}
C {devices/lab_pin.sym} 940 280 0 0 {name=l56 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 940 300 0 0 {name=l57 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {delay_buffer.sym} 1300 260 0 0 {name=x8}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l60 sig_type=std_logic lab=d[7]}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l61 sig_type=std_logic lab=d[8]}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l62 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l63 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=cw_mclk_b value=2f m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l65 sig_type=std_logic lab=mclk_b}
C {devices/lab_pin.sym} 0 550 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 520 0 0 {name=cw_start value=2f m=1}
C {devices/lab_pin.sym} 260 490 0 0 {name=l67 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 260 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Wire load: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} 0 820 0 0 0.3 0.3 {}
