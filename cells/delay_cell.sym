v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 200 -80 200 -80 -10 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_p dir=in}
L 4 -100 0 -80 0 {}
T {in_p} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in_n dir=in}
L 4 -100 20 -80 20 {}
T {in_n} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=out_p dir=out}
L 4 -100 40 -80 40 {}
T {out_p} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=out_n dir=out}
L 4 -100 60 -80 60 {}
T {out_n} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=tap dir=out}
L 4 -100 80 -80 80 {}
T {tap} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=tapn dir=out}
L 4 -100 100 -80 100 {}
T {tapn} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbp dir=in}
L 4 -100 120 -80 120 {}
T {vbp} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbn dir=in}
L 4 -100 140 -80 140 {}
T {vbn} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
L 4 -100 160 -80 160 {}
T {vdd} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 174 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 205 0 0 0.2 0.2 {}
