v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 4 -134 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ibias dir=inout}
L 4 -120 -100 -100 -100 {}
T {ibias} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=tail dir=out}
L 4 120 -100 100 -100 {}
T {tail} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vbl dir=out}
L 4 120 -60 100 -60 {}
T {vbl} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=cmfb dir=out}
L 4 120 -20 100 -20 {}
T {cmfb} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=cmtailp dir=out}
L 4 120 20 100 20 {}
T {cmtailp} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=cmtailn dir=out}
L 4 120 60 100 60 {}
T {cmtailn} 95 54 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vref dir=out}
L 4 120 100 100 100 {}
T {vref} 95 94 0 1 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 160 0 140 {}
T {vss} 4 122 0 0 0.2 0.2 {}
T {@symname} 10 146 0 0 0.25 0.25 {}
T {@name} -105 -160 0 1 0.25 0.25 {}
