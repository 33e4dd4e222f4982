v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -47.5 -97.5 -42.5 {name=inp dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=inn dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=ibias dir=inout}
B 5 -102.5 42.5 -97.5 47.5 {name=trim[6:0] dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 0 -100 0 -80 {}
T {vdd} 4 -94 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {vss} 4 82 0 0 0.2 0.2 {}
L 4 -100 -45 -80 -45 {}
T {inp} -75 -51 0 0 0.2 0.2 {}
L 4 -100 -15 -80 -15 {}
T {inn} -75 -21 0 0 0.2 0.2 {}
L 4 -100 15 -80 15 {}
T {ibias} -75 9 0 0 0.2 0.2 {}
L 4 -100 45 -80 45 {}
T {trim[6:0]} -75 39 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 60 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
