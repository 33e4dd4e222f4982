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
B 5 -42.5 -62.5 -37.5 -57.5 {name=vintp dir=inout}
L 4 -40 -60 -40 -40 {}
T {vintp} -36 -34 0 0 0.2 0.2 {}
B 5 37.5 -62.5 42.5 -57.5 {name=vintn dir=inout}
L 4 40 -60 40 -40 {}
T {vintn} 44 -34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbl dir=inout}
L 4 -80 60 -80 40 {}
T {vbl} -76 22 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=cmfb dir=in}
L 4 0 60 0 40 {}
T {cmfb} 4 22 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 80 40 {}
T {vss} 84 22 0 0 0.2 0.2 {}
T {@symname} 10 46 0 0 0.25 0.25 {}
T {@name} -125 -60 0 1 0.25 0.25 {}
