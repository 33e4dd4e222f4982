v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 120 -40 120 40 {}
L 4 120 40 -120 40 {}
L 4 -120 40 -120 -40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -80 -40 {}
T {vdd} -76 -34 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=loadp dir=inout}
L 4 0 -60 0 -40 {}
T {loadp} 4 -34 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=loadn dir=inout}
L 4 80 -60 80 -40 {}
T {loadn} 84 -34 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim[7:0] dir=in}
L 4 -140 0 -120 0 {}
T {trim[7:0]} -115 -6 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {vss} 4 22 0 0 0.2 0.2 {}
T {@symname} 10 46 0 0 0.25 0.25 {}
T {@name} -125 -60 0 1 0.25 0.25 {}
