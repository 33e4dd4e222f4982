v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -54 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
L 4 -120 -20 -100 -20 {}
T {inp} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vintp dir=out}
L 4 120 -20 100 -20 {}
T {vintp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vintn dir=out}
L 4 120 20 100 20 {}
T {vintn} 95 14 0 1 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=tail dir=inout}
L 4 -40 80 -40 60 {}
T {tail} -36 42 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=in}
L 4 40 80 40 60 {}
T {vss} 44 42 0 0 0.2 0.2 {}
T {@symname} 10 66 0 0 0.25 0.25 {}
T {@name} -105 -80 0 1 0.25 0.25 {}
