v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -74 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pbias dir=inout}
L 4 -120 -40 -100 -40 {}
T {pbias} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ibias_comparator dir=out}
L 4 120 -40 100 -40 {}
T {ibias_comparator} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ibias_integrator dir=out}
L 4 120 0 100 0 {}
T {ibias_integrator} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ibias_feedback dir=out}
L 4 120 40 100 40 {}
T {ibias_feedback} 95 34 0 1 0.2 0.2 {}
T {@symname} 10 86 0 0 0.25 0.25 {}
T {@name} -105 -100 0 1 0.25 0.25 {}
