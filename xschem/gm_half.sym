v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -20 70 -20 70 40 -70 40 -70 -20 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vdd dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=in dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=out dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
L 4 -90 0 -70 0 {}
T {vdd} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {in} -65 14 0 0 0.2 0.2 {}
L 4 70 0 90 0 {}
T {out} 65 -6 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {vss} 65 14 0 1 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
