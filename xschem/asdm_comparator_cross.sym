v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -74 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=prep dir=in}
L 4 -120 -40 -100 -40 {}
T {prep} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pren dir=in}
L 4 -120 0 -100 0 {}
T {pren} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=tail dir=inout}
L 4 -120 40 -100 40 {}
T {tail} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=loadp dir=out}
L 4 120 -40 100 -40 {}
T {loadp} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=loadn dir=out}
L 4 120 0 100 0 {}
T {loadn} 95 -6 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 62 0 0 0.2 0.2 {}
T {@symname} 10 86 0 0 0.25 0.25 {}
T {@name} -105 -100 0 1 0.25 0.25 {}
