v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=p[7:0]}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=n[7:0]}
C {ring_stage.sym} 0 0 0 0 {name=xstage0 }
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=n[7]}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} -120 40 0 0 {name=l3 sig_type=std_logic lab=n[6]}
C {devices/lab_pin.sym} -120 60 0 0 {name=l4 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} -120 80 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 120 20 0 1 {name=l7 sig_type=std_logic lab=n[0]}
C {devices/lab_pin.sym} 120 40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {ring_stage.sym} 400 0 0 0 {name=xstage1 }
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 280 20 0 0 {name=l10 sig_type=std_logic lab=n[0]}
C {devices/lab_pin.sym} 280 40 0 0 {name=l11 sig_type=std_logic lab=n[7]}
C {devices/lab_pin.sym} 280 60 0 0 {name=l12 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 280 80 0 0 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 520 0 0 1 {name=l14 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 520 20 0 1 {name=l15 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 520 40 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ring_stage.sym} 800 0 0 0 {name=xstage2 }
C {devices/lab_pin.sym} 680 0 0 0 {name=l17 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 680 20 0 0 {name=l18 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 680 40 0 0 {name=l19 sig_type=std_logic lab=p[0]}
C {devices/lab_pin.sym} 680 60 0 0 {name=l20 sig_type=std_logic lab=n[0]}
C {devices/lab_pin.sym} 680 80 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 920 20 0 1 {name=l23 sig_type=std_logic lab=n[2]}
C {devices/lab_pin.sym} 920 40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {ring_stage.sym} 1200 0 0 0 {name=xstage3 }
C {devices/lab_pin.sym} 1080 0 0 0 {name=l25 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l26 sig_type=std_logic lab=n[2]}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l27 sig_type=std_logic lab=p[1]}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l28 sig_type=std_logic lab=n[1]}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l29 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l30 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l31 sig_type=std_logic lab=n[3]}
C {devices/lab_pin.sym} 1320 40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {ring_stage.sym} 0 300 0 0 {name=xstage4 }
C {devices/lab_pin.sym} -120 300 0 0 {name=l33 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} -120 320 0 0 {name=l34 sig_type=std_logic lab=n[3]}
C {devices/lab_pin.sym} -120 340 0 0 {name=l35 sig_type=std_logic lab=p[2]}
C {devices/lab_pin.sym} -120 360 0 0 {name=l36 sig_type=std_logic lab=n[2]}
C {devices/lab_pin.sym} -120 380 0 0 {name=l37 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 300 0 1 {name=l38 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 120 320 0 1 {name=l39 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 120 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {ring_stage.sym} 400 300 0 0 {name=xstage5 }
C {devices/lab_pin.sym} 280 300 0 0 {name=l41 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 280 320 0 0 {name=l42 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 280 340 0 0 {name=l43 sig_type=std_logic lab=p[3]}
C {devices/lab_pin.sym} 280 360 0 0 {name=l44 sig_type=std_logic lab=n[3]}
C {devices/lab_pin.sym} 280 380 0 0 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 520 300 0 1 {name=l46 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 520 320 0 1 {name=l47 sig_type=std_logic lab=n[5]}
C {devices/lab_pin.sym} 520 340 0 1 {name=l48 sig_type=std_logic lab=vss}
C {ring_stage.sym} 800 300 0 0 {name=xstage6 }
C {devices/lab_pin.sym} 680 300 0 0 {name=l49 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 680 320 0 0 {name=l50 sig_type=std_logic lab=n[5]}
C {devices/lab_pin.sym} 680 340 0 0 {name=l51 sig_type=std_logic lab=p[4]}
C {devices/lab_pin.sym} 680 360 0 0 {name=l52 sig_type=std_logic lab=n[4]}
C {devices/lab_pin.sym} 680 380 0 0 {name=l53 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 920 300 0 1 {name=l54 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 920 320 0 1 {name=l55 sig_type=std_logic lab=n[6]}
C {devices/lab_pin.sym} 920 340 0 1 {name=l56 sig_type=std_logic lab=vss}
C {ring_stage.sym} 1200 300 0 0 {name=xstage7 }
C {devices/lab_pin.sym} 1080 300 0 0 {name=l57 sig_type=std_logic lab=p[6]}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l58 sig_type=std_logic lab=n[6]}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l59 sig_type=std_logic lab=p[5]}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l60 sig_type=std_logic lab=n[5]}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l61 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l62 sig_type=std_logic lab=p[7]}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l63 sig_type=std_logic lab=n[7]}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Stages 0 and 1 take p and n of stages 6 and 7 swapped: the loop crossing that lets the even ring oscillate} -400 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MC_RIPPLE W=10 L=10 nf=1 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ripple cap, 3 x 100 um2, about 2 pF: LVT stays inverted at a 0.45 V top} 40 840 0 0 0.2 0.2 {}
