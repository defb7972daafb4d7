v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vcp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vcn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M2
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
C {lab_pin.sym} 440 30 0 1 {name=l_M2_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 400 0 0 0 {name=l_M2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 -30 0 1 {name=l_M2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_M2_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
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
C {lab_pin.sym} 860 -30 0 1 {name=l_M3_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 0 0 0 {name=l_M3_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 860 30 0 1 {name=l_M3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
T {reference diode, 5 uA} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4
W=12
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
C {lab_pin.sym} 1280 -30 0 1 {name=l_M4_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 0 0 0 {name=l_M4_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1280 30 0 1 {name=l_M4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {pair tail, sets the fastest delay} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5
W=2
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
C {lab_pin.sym} 1700 -30 0 1 {name=l_M5_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 0 0 0 {name=l_M5_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1700 30 0 1 {name=l_M5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l_M5_B sig_type=std_logic lab=vss}
T {floor current, bounds the slowest delay} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M6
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
C {lab_pin.sym} 2120 -30 0 1 {name=l_M6_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 0 0 0 {name=l_M6_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 30 0 1 {name=l_M6_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 0 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
T {control pair, linear range about 0.35 V} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M7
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
C {lab_pin.sym} 20 230 0 1 {name=l_M7_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l_M7_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 290 0 1 {name=l_M7_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
T {control pair, linear range about 0.35 V} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=M8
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
C {lab_pin.sym} 440 290 0 1 {name=l_M8_D sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 260 0 0 {name=l_M8_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 230 0 1 {name=l_M8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 0 1 {name=l_M8_B sig_type=std_logic lab=vdd}
T {pull-up diode, cells mirror it 4 to 1} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M9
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
C {lab_pin.sym} 860 290 0 1 {name=l_M9_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 260 0 0 {name=l_M9_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 230 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {copies the pull-up current to the pull-down diode} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M10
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
C {lab_pin.sym} 1280 230 0 1 {name=l_M10_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 260 0 0 {name=l_M10_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 290 0 1 {name=l_M10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l_M10_B sig_type=std_logic lab=vss}
T {pull-down diode, cells mirror it 4 to 1} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l_C1_c0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 290 0 0 {name=l_C1_c1 sig_type=std_logic lab=vbp}
T {holds vbp against cell kickback} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 260 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l_C2_c0 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 290 0 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {holds vbn against cell kickback} 2140 200 0 0 0.2 0.2 {}
