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
L 4 0 -100 0 -80 {}
T {vdd} 4 -74 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 62 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=inout}
L 4 -100 10 -80 10 {}
T {ibias} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim[7:0] dir=in}
L 4 -100 40 -80 40 {}
T {trim[7:0]} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
L 4 100 -50 80 -50 {}
T {outp} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
L 4 100 -20 80 -20 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vintp dir=out}
L 4 100 10 80 10 {}
T {vintp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vintn dir=out}
L 4 100 40 80 40 {}
T {vintn} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 50 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
