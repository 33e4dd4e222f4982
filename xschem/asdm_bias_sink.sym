v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=inout}
L 4 -120 0 -100 0 {}
T {ibias} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=pbias dir=out}
L 4 120 0 100 0 {}
T {pbias} 95 -6 0 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {vss} 4 22 0 0 0.2 0.2 {}
T {@symname} 10 46 0 0 0.25 0.25 {}
T {@name} -105 -60 0 1 0.25 0.25 {}
