v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcp dir=in}
L 4 -100 -40 -80 -40 {}
T {vcp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcn dir=in}
L 4 -100 -20 -80 -20 {}
T {vcn} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
L 4 -100 20 -80 20 {}
T {ibias} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
L 4 80 -40 100 -40 {}
T {vbp} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 80 -20 100 -20 {}
T {vbn} 75 -26 0 1 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} -6 -75 3 1 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} -6 75 3 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
