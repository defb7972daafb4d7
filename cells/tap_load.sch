v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate load of the phase detector's input, so every tap is loaded alike} -20 -280 0 0 0.25 0.25 {}
N -20 -200 220 -200 {lab=vdd}
N -20 200 220 200 {lab=vss}
C {iopin.sym} -20 -200 0 1 {name=p2 lab=vdd}
C {iopin.sym} -20 200 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as the detector's pfet} 150 -150 0 0 0.2 0.2 {}
N 120 -130 120 -200 {lab=vdd}
N 120 -70 160 -70 {lab=vdd}
N 120 -100 160 -100 {lab=vdd}
N 160 -70 160 -200 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {as the detector's nfet} 150 130 0 0 0.2 0.2 {}
N 120 130 120 200 {lab=vss}
N 120 70 160 70 {lab=vss}
N 120 100 160 100 {lab=vss}
N 160 70 160 200 {lab=vss}
N 80 -100 40 -100 {lab=tap}
N 80 100 40 100 {lab=tap}
N 40 -100 40 100 {lab=tap}
N -20 0 40 0 {lab=tap}
C {ipin.sym} -20 0 0 0 {name=p1 lab=tap}
