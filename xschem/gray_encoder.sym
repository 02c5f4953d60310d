v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 -90 80 90 80 {}
L 4 -90 -20 -90 80 {}
L 4 90 -20 90 80 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=vdd dir=inout}
B 5 -112.5 17.5 -107.5 22.5 {name=t[7:0] dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=tb7 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=rst_n dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=g[3:0] dir=out}
B 5 107.5 17.5 112.5 22.5 {name=ext_r dir=out}
B 5 107.5 37.5 112.5 42.5 {name=ext_f dir=out}
B 5 107.5 57.5 112.5 62.5 {name=vss dir=inout}
L 4 -110 0 -90 0 {}
T {vdd} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {t[7:0]} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {tb7} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {rst_n} -85 54 0 0 0.2 0.2 {}
L 4 90 0 110 0 {}
T {g[3:0]} 85 -6 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {ext_r} 85 14 0 1 0.2 0.2 {}
L 4 90 40 110 40 {}
T {ext_f} 85 34 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
T {vss} 85 54 0 1 0.2 0.2 {}
T {@symname} -80 85 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.25 0.25 {}
