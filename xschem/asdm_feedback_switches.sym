v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -94 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pfeed dir=inout}
L 4 -120 -60 -100 -60 {}
T {pfeed} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=nfeed dir=inout}
L 4 -120 -20 -100 -20 {}
T {nfeed} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=outp dir=in}
L 4 -120 20 -100 20 {}
T {outp} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outn dir=in}
L 4 -120 60 -100 60 {}
T {outn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vintp dir=out}
L 4 120 -60 100 -60 {}
T {vintp} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vintn dir=out}
L 4 120 -20 100 -20 {}
T {vintn} 95 -26 0 1 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 4 82 0 0 0.2 0.2 {}
T {@symname} 10 106 0 0 0.25 0.25 {}
T {@name} -105 -120 0 1 0.25 0.25 {}
