v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=in}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=bp}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPS1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=hp1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {LVT W=4 L=1: copy of the bp diode, headroom at 1.5 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=hp1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {min size: little charge sharing} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=hn1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {min size: little charge sharing} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNS1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=hn1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W=2 L=1: copy of the bn diode} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPA1 W=1 L=1.8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=sharp1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {L=1.8: gate load sets tau, little crowbar} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNA1 W=0.5 L=1.8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=sharp1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L=1.8: gate load sets tau, little crowbar} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=sharp1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {min L: sharp edge for the next stage} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 240 260 0 0 {name=l30 sig_type=std_logic lab=sharp1}
C {devices/lab_pin.sym} 280 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {min L: sharp edge for the next stage} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPS2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l33 sig_type=std_logic lab=hp2}
C {devices/lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {LVT W=4 L=1: copy of the bp diode, headroom at 1.5 V} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l37 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 760 260 0 0 {name=l38 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=hp2}
C {devices/lab_pin.sym} 800 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {min size: little charge sharing} 820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MNI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l42 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l43 sig_type=std_logic lab=hn2}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {min size: little charge sharing} 1080 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MNS2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=hn2}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l46 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W=2 L=1: copy of the bn diode} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPA2 W=1 L=1.8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=sharp2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {L=1.8: gate load sets tau, little crowbar} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MNA2 W=0.5 L=1.8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l53 sig_type=std_logic lab=sharp2}
C {devices/lab_pin.sym} 240 520 0 0 {name=l54 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 280 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {L=1.8: gate load sets tau, little crowbar} 300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 520 0 0 {name=l58 sig_type=std_logic lab=sharp2}
C {devices/lab_pin.sym} 540 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {min L: sharp edge for the next stage} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 520 0 0 {name=l62 sig_type=std_logic lab=sharp2}
C {devices/lab_pin.sym} 800 550 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {min L: sharp edge for the next stage} 820 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 520 0 0 {name=cw_ramp1 value=2f m=1}
C {devices/lab_pin.sym} 1040 490 0 0 {name=l65 sig_type=std_logic lab=ramp1}
C {devices/lab_pin.sym} 1040 550 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 520 0 0 {name=cw_ramp2 value=2f m=1}
C {devices/lab_pin.sym} 1300 490 0 0 {name=l67 sig_type=std_logic lab=ramp2}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 780 0 0 {name=cw_sharp1 value=2f m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l69 sig_type=std_logic lab=sharp1}
C {devices/lab_pin.sym} 0 810 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 260 780 0 0 {name=cw_sharp2 value=2f m=1}
C {devices/lab_pin.sym} 260 750 0 0 {name=l71 sig_type=std_logic lab=sharp2}
C {devices/lab_pin.sym} 260 810 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 780 0 0 {name=cw_mid value=2f m=1}
C {devices/lab_pin.sym} 520 750 0 0 {name=l73 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 810 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Wire load: 2 fF for a net inside one cell plus 0.1 fF per um of estimated route} 0 1080 0 0 0.3 0.3 {}
T {Two plain inverters follow each starved stage, so ramp1 and ramp2 move in opposite directions.} 0 1120 0 0 0.3 0.3 {}
T {Each edge then passes one nfet and one pfet ramp, and rise and fall delays match.} 0 1160 0 0 0.3 0.3 {}
