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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=mclk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=bn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=bp dir=in}
B 5 97.5 17.5 102.5 22.5 {name=d[8:1] dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {mclk} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {bn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {bp} -75 34 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
T {d[8:1]} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
