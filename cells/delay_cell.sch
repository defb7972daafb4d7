v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 120 0 0 {name=p4 lab=out_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=tap}
C {opin.sym} -400 200 0 0 {name=p6 lab=tapn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=8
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
C {lab_pin.sym} 20 30 0 1 {name=l_M1_D sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {starving source, area for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2
W=4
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
C {lab_pin.sym} 440 -30 0 1 {name=l_M2_D sig_type=std_logic lab=sn}
C {lab_pin.sym} 400 0 0 0 {name=l_M2_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 30 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {starving sink, area for matching} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3
W=1.5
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
C {lab_pin.sym} 860 30 0 1 {name=l_M3_D sig_type=std_logic lab=out_n}
C {lab_pin.sym} 820 0 0 0 {name=l_M3_G sig_type=std_logic lab=in_p}
C {lab_pin.sym} 860 -30 0 1 {name=l_M3_S sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 0 0 1 {name=l_M3_B sig_type=std_logic lab=vdd}
T {input inverter, starved} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4
W=0.5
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
C {lab_pin.sym} 1280 -30 0 1 {name=l_M4_D sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1240 0 0 0 {name=l_M4_G sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1280 30 0 1 {name=l_M4_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 0 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {input inverter, starved} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5
W=1.5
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
C {lab_pin.sym} 1700 30 0 1 {name=l_M5_D sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1660 0 0 0 {name=l_M5_G sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1700 -30 0 1 {name=l_M5_S sig_type=std_logic lab=sp}
C {lab_pin.sym} 1700 0 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
T {input inverter, starved} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6
W=0.5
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
C {lab_pin.sym} 2120 -30 0 1 {name=l_M6_D sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2080 0 0 0 {name=l_M6_G sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2120 30 0 1 {name=l_M6_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 0 0 1 {name=l_M6_B sig_type=std_logic lab=vss}
T {input inverter, starved} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7
W=0.42
L=2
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
C {lab_pin.sym} 20 290 0 1 {name=l_M7_D sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 260 0 0 {name=l_M7_G sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 230 0 1 {name=l_M7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {latch, weak against the starved pair} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M8
W=0.42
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
C {lab_pin.sym} 440 230 0 1 {name=l_M8_D sig_type=std_logic lab=out_n}
C {lab_pin.sym} 400 260 0 0 {name=l_M8_G sig_type=std_logic lab=out_p}
C {lab_pin.sym} 440 290 0 1 {name=l_M8_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l_M8_B sig_type=std_logic lab=vss}
T {latch, weak against the starved pair} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M9
W=0.42
L=2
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
C {lab_pin.sym} 860 290 0 1 {name=l_M9_D sig_type=std_logic lab=out_p}
C {lab_pin.sym} 820 260 0 0 {name=l_M9_G sig_type=std_logic lab=out_n}
C {lab_pin.sym} 860 230 0 1 {name=l_M9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l_M9_B sig_type=std_logic lab=vdd}
T {latch, weak against the starved pair} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M10
W=0.42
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
C {lab_pin.sym} 1280 230 0 1 {name=l_M10_D sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1240 260 0 0 {name=l_M10_G sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1280 290 0 1 {name=l_M10_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l_M10_B sig_type=std_logic lab=vss}
T {latch, weak against the starved pair} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M11
W=1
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
C {lab_pin.sym} 1700 290 0 1 {name=l_M11_D sig_type=std_logic lab=tap}
C {lab_pin.sym} 1660 260 0 0 {name=l_M11_G sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1700 230 0 1 {name=l_M11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l_M11_B sig_type=std_logic lab=vdd}
T {tap driver for flop pin and wire} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M12
W=0.5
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
C {lab_pin.sym} 2120 230 0 1 {name=l_M12_D sig_type=std_logic lab=tap}
C {lab_pin.sym} 2080 260 0 0 {name=l_M12_G sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2120 290 0 1 {name=l_M12_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
T {tap driver for flop pin and wire} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M13
W=1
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
C {lab_pin.sym} 20 550 0 1 {name=l_M13_D sig_type=std_logic lab=tapn}
C {lab_pin.sym} -20 520 0 0 {name=l_M13_G sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 490 0 1 {name=l_M13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l_M13_B sig_type=std_logic lab=vdd}
T {tap driver for flop pin and wire} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M14
W=0.5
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
C {lab_pin.sym} 440 490 0 1 {name=l_M14_D sig_type=std_logic lab=tapn}
C {lab_pin.sym} 400 520 0 0 {name=l_M14_G sig_type=std_logic lab=out_p}
C {lab_pin.sym} 440 550 0 1 {name=l_M14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l_M14_B sig_type=std_logic lab=vss}
T {tap driver for flop pin and wire} 460 460 0 0 0.2 0.2 {}
