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
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_p dir=in}
L 4 -100 -40 -80 -40 {}
T {in_p} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_n dir=in}
L 4 -100 -20 -80 -20 {}
T {in_n} -75 -26 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=out}
L 4 80 -40 100 -40 {}
T {out_p} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out}
L 4 80 -20 100 -20 {}
T {out_n} 75 -26 0 1 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=tap dir=out}
L 4 20 80 20 100 {}
T {tap} 14 75 3 0 0.15 0.15 {}
B 5 -22.5 97.5 -17.5 102.5 {name=tapn dir=out}
L 4 -20 80 -20 100 {}
T {tapn} -26 75 3 0 0.15 0.15 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vbp dir=in}
L 4 -40 -100 -40 -80 {}
T {vbp} -46 -75 3 1 0.15 0.15 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vbn dir=in}
L 4 -20 -100 -20 -80 {}
T {vbn} -26 -75 3 1 0.15 0.15 {}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout}
L 4 20 -100 20 -80 {}
T {vdd} 14 -75 3 1 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 4 -60 80 -60 100 {}
T {vss} -66 75 3 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
