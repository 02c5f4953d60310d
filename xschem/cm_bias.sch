v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=rst_n}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {Reference and mirror} -300 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=M0 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {W=2 L=4: 1 uA share of the reference} -260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
T {copy of M0: 1 uA of 4} -260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {copy of M0: 1 uA of 4} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {copy of M0: 1 uA of 4} 340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l24 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {copy of M0: 1 uA of 4} 640 -210 0 0 0.2 0.2 {}
T {Replica of one input unit} -300 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 100 0 0 {name=M5 W=11.5 L=2.2 nf=1 mult=1 ad=3.335 as=3.335 pd=23.58 ps=23.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 100 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 130 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 70 0 0 {name=l29 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} -280 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {one gm_half unit at 4 uA: same current density} -260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 300 0 0 {name=R1 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 270 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 330 0 0 {name=l32 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} -320 300 0 0 {name=l33 sig_type=std_logic lab=vss}
T {gm_half strip, 10 kOhm: five make 10 x 5 kOhm} -270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=R2 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l34 sig_type=std_logic lab=chain1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l35 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {gm_half strip, 10 kOhm: five make 10 x 5 kOhm} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=R3 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l37 sig_type=std_logic lab=chain2}
C {devices/lab_pin.sym} 300 330 0 0 {name=l38 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 sig_type=std_logic lab=vss}
T {gm_half strip, 10 kOhm: five make 10 x 5 kOhm} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=R4 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l40 sig_type=std_logic lab=chain3}
C {devices/lab_pin.sym} 600 330 0 0 {name=l41 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {gm_half strip, 10 kOhm: five make 10 x 5 kOhm} 630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 300 0 0 {name=R5 L=42.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l43 sig_type=std_logic lab=chain4}
C {devices/lab_pin.sym} 900 330 0 0 {name=l44 sig_type=std_logic lab=replica_source}
C {devices/lab_pin.sym} 880 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {gm_half strip, 10 kOhm: five make 10 x 5 kOhm} 930 290 0 0 0.2 0.2 {}
T {vcm decoupling} 1300 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M6 W=3 L=10 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {30 um2, about 0.3 pF: stiffens vcm against the release kick; the gates, not this, set the settling} 1340 90 0 0 0.2 0.2 {}
T {Pseudo-resistors and reset switches} 2100 -520 0 0 0.25 0.25 {}
T {The pfets below share one nwell tied to vcm, and the nfets one pwell tied to vcm inside a deep nwell on vdd. Their junctions on inp and inn then sit at zero bias and push no offset current into the gates.} 2100 -490 0 0 0.2 0.2 {}
T {Each reset switch is an nfet with a pfet beside it. The nfet carries the low vcm of 0.45 V at 1.5 V, ss, -20 C, where a pfet stays subthreshold. The pfet carries the high vcm of about 0.83 V at 1.5 V, 85 C, where the nfet has only 0.67 V of gate drive and lets the gates lag vcm by over 1 mV at the release.} 2100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l54 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l55 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l57 sig_type=std_logic lab=vcm}
T {W=0.42: least junction} 2140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l58 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l59 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l60 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l61 sig_type=std_logic lab=vcm}
T {W=0.42: least junction on the gate} 2440 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -50 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l62 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l63 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2120 -20 0 0 {name=l64 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 -50 0 0 {name=l65 sig_type=std_logic lab=vcm}
T {minimum size: about 15 kOhm at ff, least junction and injection} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 60 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l124 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l125 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l126 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l127 sig_type=std_logic lab=vcm}
T {minimum: least junction and injection on the gate} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l68 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l69 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l71 sig_type=std_logic lab=vcm}
T {W=0.42: least junction} 3040 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l72 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 3320 -270 0 0 {name=l73 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 3320 -330 0 0 {name=l74 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l75 sig_type=std_logic lab=vcm}
T {W=0.42: least junction on the gate} 3340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -50 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -50 0 0 {name=l76 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3020 -80 0 0 {name=l77 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3020 -20 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l79 sig_type=std_logic lab=vcm}
T {minimum size: about 15 kOhm at ff, least junction and injection} 3040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 60 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 60 0 0 {name=l128 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 3020 90 0 0 {name=l129 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l130 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 60 0 0 {name=l131 sig_type=std_logic lab=vcm}
T {minimum: least junction and injection on the gate} 3040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M16 W=0.63 L=0.15 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l82 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l84 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l85 sig_type=std_logic lab=vcm}
T {dummy, 1.5 switches: cancels their gate kick on vcm at release} 2140 190 0 0 0.2 0.2 {}
T {Reset inverter} 2100 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l86 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l87 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {minimum: drives two small gates} 2140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l90 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l91 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l93 sig_type=std_logic lab=vss}
T {minimum: drives two small gates} 2140 690 0 0 0.2 0.2 {}
T {Pull-down of vcm during reset} -300 600 0 0 0.25 0.25 {}
T {The replica sinks only 4 uA, so gates that start high would hold vcm up for microseconds. This pull-down acts only when vcm sits some 40 to 100 mV above its rest, and it is off at rest, so it sets no part of vcm.} -300 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 760 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 760 0 0 {name=l96 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -280 790 0 0 {name=l97 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -280 730 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 760 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {L=4 LVT: 0.4 to 0.6 uA at rest, tracks the replica threshold} -260 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 960 0 0 {name=M18 W=0.7 L=4 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 960 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -280 930 0 0 {name=l101 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -280 990 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 960 0 0 {name=l103 sig_type=std_logic lab=vss}
T {0.35 uA, under the rest current of M17: trips 40 mV or more above rest} -260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 760 0 0 {name=M19 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 760 0 0 {name=l104 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 790 0 0 {name=l105 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 320 730 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 760 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {small: fast, off while sense is high} 340 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M20 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 0 {name=l108 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 930 0 0 {name=l109 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 320 990 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 960 0 0 {name=l111 sig_type=std_logic lab=vss}
T {0.5 uA: holds pull low at rest} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 960 0 0 {name=l112 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 920 930 0 0 {name=l113 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 920 990 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 960 0 0 {name=l115 sig_type=std_logic lab=vss}
T {minimum: keeps the pull-down off out of reset} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 760 0 0 {name=l116 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 920 730 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 790 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 760 0 0 {name=l119 sig_type=std_logic lab=vss}
T {W=2: tens of uA, drains 4 pC of gate charge in well under 1 us} 940 750 0 0 0.2 0.2 {}
