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
B 5 -42.5 57.5 -37.5 62.5 {name=vref dir=inout}
L 4 -40 60 -40 40 {}
T {vref} -36 22 0 0 0.2 0.2 {}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout}
L 4 40 60 40 40 {}
T {vss} 44 22 0 0 0.2 0.2 {}
T {@symname} 10 46 0 0 0.25 0.25 {}
T {@name} -105 -60 0 1 0.25 0.25 {}
