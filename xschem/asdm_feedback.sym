v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -54 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 4 42 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=inout}
L 4 -100 -30 -80 -30 {}
T {ibias} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
L 4 -100 0 -80 0 {}
T {outp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=outn dir=in}
L 4 -100 30 -80 30 {}
T {outn} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vintp dir=out}
L 4 100 -30 80 -30 {}
T {vintp} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vintn dir=out}
L 4 100 0 80 0 {}
T {vintn} 75 -6 0 1 0.2 0.2 {}
T {@symname} -60 30 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
