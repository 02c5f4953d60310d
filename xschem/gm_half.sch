v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=in}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
T {Input units} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 units: about 250 um2 for flicker, IC about 6 at 40 uA, one unit is the replica} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M3 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l15 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M4 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l19 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M5 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l23 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -140 0 0 {name=M6 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l25 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l27 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=M7 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l29 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l31 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -140 0 0 {name=M8 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l35 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -140 0 0 {name=M9 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l37 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l39 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -140 0 0 {name=M10 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l43 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Degeneration} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=R1 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 130 0 0 {name=l46 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 100 0 0 {name=R2 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 130 0 0 {name=l49 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 180 100 0 0 {name=l50 sig_type=std_logic lab=vss}
T {two 10 kOhm strips in parallel: 5 kOhm, W=1.41 for matching} 260 90 0 0 0.2 0.2 {}
T {vss only biases the substrate under the poly strips} -400 390 0 0 0.2 0.2 {}
