v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=a}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ab}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=y}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=yb}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_LIMIT_0 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=limit_x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {gate on the input: the pull-up fades as the input rises, which keeps the trip point 80 mV under the ring top at fs, 1.5 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP_LATCH_0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=limit_x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum: small gate load on the other side} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN_INPUT_0 W=24 L=0.15 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LVT, 24 um: wins against the limiter at a 0.45 V ring top} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP_OUT_0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {weak pfet: low threshold favours the late rising edge} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN_OUT_0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {with the weak pfet, balances rise and fall delay} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MP_LIMIT_1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l21 sig_type=std_logic lab=limit_xb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gate on the input: the pull-up fades as the input rises, which keeps the trip point 80 mV under the ring top at fs, 1.5 V} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MP_LATCH_1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 170 0 1 {name=l27 sig_type=std_logic lab=limit_xb}
C {devices/lab_pin.sym} 720 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum: small gate load on the other side} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MN_INPUT_1 W=24 L=0.15 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {LVT, 24 um: wins against the limiter at a 0.45 V ring top} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP_OUT_1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l33 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {weak pfet: low threshold favours the late rising edge} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN_OUT_1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l37 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l38 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {with the weak pfet, balances rise and fall delay} 1040 440 0 0 0.2 0.2 {}
T {Wire load estimate: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} -400 700 0 0 0.25 0.25 {}
C {devices/capa.sym} 100 800 0 0 {name=cw_x m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 770 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 100 830 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 180 800 0 0 {name=cw_xb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 770 0 1 {name=l43 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 180 830 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 800 0 0 {name=cw_limit_x m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 770 0 1 {name=l45 sig_type=std_logic lab=limit_x}
C {devices/lab_pin.sym} 260 830 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 340 800 0 0 {name=cw_limit_xb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 770 0 1 {name=l47 sig_type=std_logic lab=limit_xb}
C {devices/lab_pin.sym} 340 830 0 1 {name=l48 sig_type=std_logic lab=vss}
T {inner nets: about 10 um each} -400 730 0 0 0.2 0.2 {}
