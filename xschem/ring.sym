v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 40 80 40 {}
L 4 -80 -20 -80 40 {}
L 4 80 -20 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=top dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=p[7:0] dir=out}
B 5 97.5 17.5 102.5 22.5 {name=n[7:0] dir=out}
L 4 -100 0 -80 0 {}
T {top} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {p[7:0]} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {n[7:0]} 75 14 0 1 0.2 0.2 {}
T {@symname} -70 45 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
