v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=main_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=main_n}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=forward_p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=forward_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=n}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=top}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP_MAIN_P W=44 L=1.4 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=main_n}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: W/L sets the ring top near 0.58 V at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN_MAIN_P W=22 L=1.4 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=main_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {LVT for headroom, main inverter: area sets the node charge for 6 MHz at 40 uA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP_MAIN_N W=44 L=1.4 nf=1 mult=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l9 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=main_p}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 0 0 1 {name=l12 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: same as MAIN_P} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 200 0 0 {name=MN_MAIN_N W=22 L=1.4 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 1 {name=l13 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 240 200 0 0 {name=l14 sig_type=std_logic lab=main_p}
C {devices/lab_pin.sym} 280 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {LVT for headroom, main inverter: same as MAIN_P} 300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP_FORWARD_P W=22 L=1.4 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l17 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=forward_n}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: half of main} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MN_FORWARD_P W=11 L=1.4 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=forward_n}
C {devices/lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {LVT for headroom, feed-forward from stage k-2: half of main} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP_FORWARD_N W=22 L=1.4 nf=1 mult=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l25 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 sig_type=std_logic lab=forward_p}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 0 0 1 {name=l28 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: same as FORWARD_P} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MN_FORWARD_N W=11 L=1.4 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l29 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=forward_p}
C {devices/lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {LVT for headroom, feed-forward: same as FORWARD_P} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP_KEEP_P W=11 L=1.4 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l33 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l35 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l36 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: quarter of main} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 200 0 0 {name=MN_KEEP_P W=5.5 L=1.4 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l37 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {LVT for headroom, keeper: quarter of main, holds p and n complementary} 1080 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP_KEEP_N W=11 L=1.4 nf=1 mult=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l41 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l42 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l44 sig_type=std_logic lab=top}
T {LVT, twice the nfet W: same as KEEP_P} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MN_KEEP_N W=5.5 L=1.4 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {LVT for headroom, keeper: same as KEEP_P} 1340 240 0 0 0.2 0.2 {}
