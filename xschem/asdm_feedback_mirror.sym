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
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=inout}
L 4 -120 -20 -100 -20 {}
T {ibias} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pfeed dir=out}
L 4 120 -20 100 -20 {}
T {pfeed} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=nfeed dir=out}
L 4 120 20 100 20 {}
T {nfeed} 95 14 0 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 4 42 0 0 0.2 0.2 {}
T {@symname} 10 66 0 0 0.25 0.25 {}
T {@name} -105 -80 0 1 0.25 0.25 {}
