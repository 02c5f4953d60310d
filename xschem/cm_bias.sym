v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -20 70 -20 70 60 -70 60 -70 -20 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vdd dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=ibias dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=rst_n dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=inp dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=inn dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
L 4 -90 0 -70 0 {}
T {vdd} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {ibias} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {rst_n} -65 34 0 0 0.2 0.2 {}
L 4 70 0 90 0 {}
T {inp} 65 -6 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {inn} 65 14 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
T {vss} 65 34 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
