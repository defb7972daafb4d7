v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 140 -80 140 -80 -10 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcp dir=in}
L 4 -100 0 -80 0 {}
T {vcp} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcn dir=in}
L 4 -100 20 -80 20 {}
T {vcn} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=out}
L 4 -100 60 -80 60 {}
T {vbp} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=out}
L 4 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vdd dir=inout}
L 4 -100 100 -80 100 {}
T {vdd} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vss dir=inout}
L 4 -100 120 -80 120 {}
T {vss} -75 114 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
