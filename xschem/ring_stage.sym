v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=main_p dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=main_n dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=forward_p dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=forward_n dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=p dir=out}
B 5 117.5 17.5 122.5 22.5 {name=n dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=top dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {main_p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {main_n} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {forward_p} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {forward_n} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {top} -95 74 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {p} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {n} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -90 105 0 0 0.25 0.25 {}
T {@name} -90 -40 0 0 0.25 0.25 {}
