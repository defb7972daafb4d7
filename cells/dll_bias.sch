v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference from ibias} 40 -460 0 0 0.3 0.3 {}
T {control pair and floor} 440 -460 0 0 0.3 0.3 {}
T {starving biases} 860 -460 0 0 0.3 0.3 {}
N 0 -400 1380 -400 {lab=vdd}
N 0 400 1380 400 {lab=vss}
C {iopin.sym} 0 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 400 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {ibias unit, 2.5 uA} 130 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {ibias unit, 2.5 uA} 330 -240 0 0 0.2 0.2 {}
N 120 -330 120 -400 {lab=vdd}
N 320 -330 320 -400 {lab=vdd}
N 120 -300 160 -300 {lab=vdd}
N 160 -300 160 -400 {lab=vdd}
N 320 -300 360 -300 {lab=vdd}
N 360 -300 360 -400 {lab=vdd}
N 80 -300 80 -350 {lab=ibias}
N 80 -350 280 -350 {lab=ibias}
N 280 -350 280 -300 {lab=ibias}
N 20 -350 80 -350 {lab=ibias}
C {ipin.sym} 20 -350 0 0 {name=p3 lab=ibias}
N 120 -270 120 -200 {lab=nref}
N 320 -270 320 -200 {lab=nref}
N 120 -200 320 -200 {lab=nref}
N 120 -200 120 170 {lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3
W=2.5
L=2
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
T {reference diode, 5 uA} 130 250 0 0 0.2 0.2 {}
N 80 200 80 140 {lab=nref}
N 80 140 120 140 {lab=nref}
N 80 200 80 280 {lab=nref}
N 80 280 780 280 {lab=nref}
N 120 230 120 400 {lab=vss}
N 120 200 160 200 {lab=vss}
N 160 200 160 400 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4
W=13
L=2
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
T {pair tail, 26 uA, sets the fastest
delay with the drawn line's wiring} 330 300 0 0 0.2 0.2 {}
N 280 280 280 200 {lab=nref}
N 320 230 320 400 {lab=vss}
N 320 200 360 200 {lab=vss}
N 360 200 360 400 {lab=vss}
N 320 170 320 100 {lab=tail}
N 320 100 720 100 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M6
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {control pair, linear
range about 0.35 V} 540 -110 0 0 0.2 0.2 {}
N 520 30 520 100 {lab=tail}
N 520 -30 520 -150 {lab=vbp}
N 520 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 420 0 480 0 {lab=vcp}
C {ipin.sym} 420 0 0 0 {name=p1 lab=vcp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M7
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 30 720 100 {lab=tail}
N 720 -30 720 -400 {lab=vdd}
N 720 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N 620 40 680 40 {lab=vcn}
N 680 40 680 0 {lab=vcn}
C {ipin.sym} 620 40 0 0 {name=p2 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M5
W=4
L=2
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
T {floor current, 8 uA, keeps the slowest
drawn line under 1.5 periods} 830 300 0 0 0.2 0.2 {}
N 780 280 780 200 {lab=nref}
N 820 230 820 400 {lab=vss}
N 820 200 860 200 {lab=vss}
N 860 200 860 400 {lab=vss}
N 820 170 820 -150 {lab=vbp}
N 520 -150 1300 -150 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M8
W=2
L=0.5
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
T {pull-up diode,
cells mirror it 4 to 1} 860 -240 0 0 0.2 0.2 {}
N 920 -330 920 -400 {lab=vdd}
N 920 -300 960 -300 {lab=vdd}
N 960 -300 960 -400 {lab=vdd}
N 920 -270 920 -150 {lab=vbp}
N 880 -300 880 -220 {lab=vbp}
N 880 -220 920 -220 {lab=vbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -250 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {holds vbp against
cell kickback} 960 -120 0 0 0.2 0.2 {}
N 1020 -280 1020 -400 {lab=vdd}
N 1020 -220 1020 -150 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M9
W=2
L=0.5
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
T {copies the pull-up current
to the pull-down diode} 1150 -230 0 0 0.2 0.2 {}
N 1120 -330 1120 -400 {lab=vdd}
N 1120 -300 1160 -300 {lab=vdd}
N 1160 -300 1160 -400 {lab=vdd}
N 1080 -300 1080 -150 {lab=vbp}
N 1120 -270 1120 170 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M10
W=1
L=0.5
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
T {pull-down diode,
cells mirror it 4 to 1} 1130 300 0 0 0.2 0.2 {}
N 1080 200 1080 140 {lab=vbn}
N 1080 140 1120 140 {lab=vbn}
N 1120 230 1120 400 {lab=vss}
N 1120 200 1160 200 {lab=vss}
N 1160 200 1160 400 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 220 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {holds vbn against
cell kickback} 1260 120 0 0 0.2 0.2 {}
N 1240 190 1240 60 {lab=vbn}
N 1120 60 1240 60 {lab=vbn}
N 1240 250 1240 400 {lab=vss}
N 1240 60 1340 60 {lab=vbn}
C {opin.sym} 1340 60 0 0 {name=p5 lab=vbn}
C {opin.sym} 1300 -150 0 0 {name=p4 lab=vbp}
C {lab_wire.sym} 220 -200 0 0 {name=l3 sig_type=std_logic lab=nref}
C {lab_wire.sym} 420 100 0 0 {name=l4 sig_type=std_logic lab=tail}
