v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref_clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=ref_p}
C {opin.sym} -400 80 0 0 {name=p3 lab=ref_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=ref}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p
W=4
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
C {lab_pin.sym} 20 30 0 1 {name=l_M1p_D sig_type=std_logic lab=split}
C {lab_pin.sym} -20 0 0 0 {name=l_M1p_G sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_M1p_B sig_type=std_logic lab=vdd}
T {input stage, common node for all three paths} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M1n
W=2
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
C {lab_pin.sym} 440 -30 0 1 {name=l_M1n_D sig_type=std_logic lab=split}
C {lab_pin.sym} 400 0 0 0 {name=l_M1n_G sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 440 30 0 1 {name=l_M1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_M1n_B sig_type=std_logic lab=vss}
T {input stage, common node for all three paths} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M2n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 1 {name=l_M2n_D sig_type=std_logic lab=split}
C {lab_pin.sym} 820 0 0 0 {name=l_M2n_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l_M2n_S sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 860 0 0 1 {name=l_M2n_B sig_type=std_logic lab=vss}
T {pass gate matches the extra inverter of ref_n} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M2p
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
C {lab_pin.sym} 1280 30 0 1 {name=l_M2p_D sig_type=std_logic lab=split}
C {lab_pin.sym} 1240 0 0 0 {name=l_M2p_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -30 0 1 {name=l_M2p_S sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 1280 0 0 1 {name=l_M2p_B sig_type=std_logic lab=vdd}
T {pass gate matches the extra inverter of ref_n} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M3p
W=1.4
L=0.2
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
C {lab_pin.sym} 1700 30 0 1 {name=l_M3p_D sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1660 0 0 0 {name=l_M3p_G sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 1700 -30 0 1 {name=l_M3p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l_M3p_B sig_type=std_logic lab=vdd}
T {slow edge like a cell output, sized for the line input of two cells} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M3n
W=1.0
L=0.2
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
C {lab_pin.sym} 2120 -30 0 1 {name=l_M3n_D sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 2080 0 0 0 {name=l_M3n_G sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 2120 30 0 1 {name=l_M3n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l_M3n_B sig_type=std_logic lab=vss}
T {wider than M5n, so the launch by the falling reference keeps time with the rising one} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M4p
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
C {lab_pin.sym} 20 290 0 1 {name=l_M4p_D sig_type=std_logic lab=mid_n}
C {lab_pin.sym} -20 260 0 0 {name=l_M4p_G sig_type=std_logic lab=split}
C {lab_pin.sym} 20 230 0 1 {name=l_M4p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_M4p_B sig_type=std_logic lab=vdd}
T {first of two for ref_n} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M4n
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
C {lab_pin.sym} 440 230 0 1 {name=l_M4n_D sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 400 260 0 0 {name=l_M4n_G sig_type=std_logic lab=split}
C {lab_pin.sym} 440 290 0 1 {name=l_M4n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l_M4n_B sig_type=std_logic lab=vss}
T {first of two for ref_n} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=M5p
W=2.3
L=0.2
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
C {lab_pin.sym} 860 290 0 1 {name=l_M5p_D sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 820 260 0 0 {name=l_M5p_G sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 860 230 0 1 {name=l_M5p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l_M5p_B sig_type=std_logic lab=vdd}
T {wider than M3p, so the launch by the falling reference keeps time with the rising one} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M5n
W=0.7
L=0.2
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
C {lab_pin.sym} 1280 230 0 1 {name=l_M5n_D sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1240 260 0 0 {name=l_M5n_G sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1280 290 0 1 {name=l_M5n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l_M5n_B sig_type=std_logic lab=vss}
T {slow edge like a cell output, sized for the line input of two cells} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=M6p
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
C {lab_pin.sym} 1700 290 0 1 {name=l_M6p_D sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1660 260 0 0 {name=l_M6p_G sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1700 230 0 1 {name=l_M6p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l_M6p_B sig_type=std_logic lab=vdd}
T {weak cross pair aligns the crossings} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M6n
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
C {lab_pin.sym} 2120 230 0 1 {name=l_M6n_D sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 2080 260 0 0 {name=l_M6n_G sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 2120 290 0 1 {name=l_M6n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 260 0 1 {name=l_M6n_B sig_type=std_logic lab=vss}
T {weak cross pair aligns the crossings} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M7p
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
C {lab_pin.sym} 20 550 0 1 {name=l_M7p_D sig_type=std_logic lab=ref_p}
C {lab_pin.sym} -20 520 0 0 {name=l_M7p_G sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 20 490 0 1 {name=l_M7p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l_M7p_B sig_type=std_logic lab=vdd}
T {weak cross pair aligns the crossings} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M7n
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
C {lab_pin.sym} 440 490 0 1 {name=l_M7n_D sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 400 520 0 0 {name=l_M7n_G sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 440 550 0 1 {name=l_M7n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l_M7n_B sig_type=std_logic lab=vss}
T {weak cross pair aligns the crossings} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M8n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 490 0 1 {name=l_M8n_D sig_type=std_logic lab=split}
C {lab_pin.sym} 820 520 0 0 {name=l_M8n_G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 550 0 1 {name=l_M8n_S sig_type=std_logic lab=pass_r}
C {lab_pin.sym} 860 520 0 1 {name=l_M8n_B sig_type=std_logic lab=vss}
T {pass gate, same path as ref_p} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=M8p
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
C {lab_pin.sym} 1280 550 0 1 {name=l_M8p_D sig_type=std_logic lab=split}
C {lab_pin.sym} 1240 520 0 0 {name=l_M8p_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 490 0 1 {name=l_M8p_S sig_type=std_logic lab=pass_r}
C {lab_pin.sym} 1280 520 0 1 {name=l_M8p_B sig_type=std_logic lab=vdd}
T {pass gate, same path as ref_p} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=M9p
W=1.6
L=0.2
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
C {lab_pin.sym} 1700 550 0 1 {name=l_M9p_D sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 1660 520 0 0 {name=l_M9p_G sig_type=std_logic lab=pass_r}
C {lab_pin.sym} 1700 490 0 1 {name=l_M9p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l_M9p_B sig_type=std_logic lab=vdd}
T {replica of the ref_p driver, a little stronger for the buffer delay} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M9n
W=0.8
L=0.2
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
C {lab_pin.sym} 2120 490 0 1 {name=l_M9n_D sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 2080 520 0 0 {name=l_M9n_G sig_type=std_logic lab=pass_r}
C {lab_pin.sym} 2120 550 0 1 {name=l_M9n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l_M9n_B sig_type=std_logic lab=vss}
T {replica of the ref_p driver, a little stronger for the buffer delay} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M10p
W=2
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
C {lab_pin.sym} 20 810 0 1 {name=l_M10p_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l_M10p_G sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 20 750 0 1 {name=l_M10p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l_M10p_B sig_type=std_logic lab=vdd}
T {replica of two cell inputs} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M10n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 750 0 1 {name=l_M10n_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l_M10n_G sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 440 810 0 1 {name=l_M10n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l_M10n_B sig_type=std_logic lab=vss}
T {replica of two cell inputs} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M11p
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
C {lab_pin.sym} 860 810 0 1 {name=l_M11p_D sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 820 780 0 0 {name=l_M11p_G sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 860 750 0 1 {name=l_M11p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l_M11p_B sig_type=std_logic lab=vdd}
T {buffer} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=M11n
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
C {lab_pin.sym} 1280 750 0 1 {name=l_M11n_D sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1240 780 0 0 {name=l_M11n_G sig_type=std_logic lab=ref_slow}
C {lab_pin.sym} 1280 810 0 1 {name=l_M11n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l_M11n_B sig_type=std_logic lab=vss}
T {buffer} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=M12p
W=4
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
C {lab_pin.sym} 1700 810 0 1 {name=l_M12p_D sig_type=std_logic lab=ref}
C {lab_pin.sym} 1660 780 0 0 {name=l_M12p_G sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1700 750 0 1 {name=l_M12p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 780 0 1 {name=l_M12p_B sig_type=std_logic lab=vdd}
T {drives the pfd and the column clock net} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M12n
W=2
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
C {lab_pin.sym} 2120 750 0 1 {name=l_M12n_D sig_type=std_logic lab=ref}
C {lab_pin.sym} 2080 780 0 0 {name=l_M12n_G sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 2120 810 0 1 {name=l_M12n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l_M12n_B sig_type=std_logic lab=vss}
T {drives the pfd and the column clock net} 2140 720 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=C1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 0 {name=l_C1_p sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 1070 0 0 {name=l_C1_m sig_type=std_logic lab=vss}
T {wire estimate, column clock net} 40 980 0 0 0.2 0.2 {}
