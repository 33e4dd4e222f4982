v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -40 200 -40 {}
L 4 200 -40 200 40 {}
L 4 200 40 -200 40 {}
L 4 -200 40 -200 -40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
L 4 -80 -60 -80 -40 {}
T {vdd} -76 -34 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vintp dir=in}
L 4 0 -60 0 -40 {}
T {vintp} 4 -34 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vintn dir=in}
L 4 80 -60 80 -40 {}
T {vintn} 84 -34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=cmfb dir=inout}
L 4 -160 60 -160 40 {}
T {cmfb} -156 22 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cmtailp dir=inout}
L 4 -80 60 -80 40 {}
T {cmtailp} -76 22 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=cmtailn dir=inout}
L 4 0 60 0 40 {}
T {cmtailn} 4 22 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vref dir=in}
L 4 80 60 80 40 {}
T {vref} 84 22 0 0 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=vss dir=inout}
L 4 160 60 160 40 {}
T {vss} 164 22 0 0 0.2 0.2 {}
T {@symname} 10 46 0 0 0.25 0.25 {}
T {@name} -205 -60 0 1 0.25 0.25 {}
