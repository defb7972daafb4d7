v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved pair, halves alike} 120 -420 0 0 0.3 0.3 {}
T {cross-coupled latch} 860 -420 0 0 0.3 0.3 {}
T {tap drivers} 1460 -420 0 0 0.3 0.3 {}
N 100 -440 1960 -440 {lab=vdd}
N 100 440 1960 440 {lab=vss}
C {iopin.sym} 100 -440 0 1 {name=p9 lab=vdd}
C {iopin.sym} 100 440 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=M1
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
T {shared by both halves, four times
the bias replica's diode} 480 -380 0 0 0.2 0.2 {}
N 420 -370 420 -440 {lab=vdd}
N 420 -340 460 -340 {lab=vdd}
N 460 -340 460 -440 {lab=vdd}
N 300 -340 380 -340 {lab=vbp}
C {ipin.sym} 300 -340 0 0 {name=p7 lab=vbp}
N 420 -310 420 -260 {lab=sp}
N 220 -260 620 -260 {lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M3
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
T {switch under the starving source;
three times the nfet for equal edges} 250 -230 0 0 0.2 0.2 {}
N 220 -210 220 -260 {lab=sp}
N 220 -180 260 -180 {lab=vdd}
C {lab_pin.sym} 260 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M4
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
T {wide for matching: at W=0.5 one
sigma moved the wrap interval 25 ps} 250 20 0 0 0.2 0.2 {}
N 220 -20 260 -20 {lab=vss}
C {lab_pin.sym} 260 -20 0 1 {name=l2 sig_type=std_logic lab=vss}
N 220 -150 220 -50 {lab=out_n}
N 180 -180 140 -180 {lab=in_p}
N 180 -20 140 -20 {lab=in_p}
N 140 -180 140 -20 {lab=in_p}
N 60 -100 140 -100 {lab=in_p}
C {ipin.sym} 60 -100 0 0 {name=p1 lab=in_p}
N 220 10 220 80 {lab=sn}
N 220 80 620 80 {lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=M5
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
T {as M3} 650 -230 0 0 0.2 0.2 {}
N 620 -210 620 -260 {lab=sp}
N 620 -180 660 -180 {lab=vdd}
C {lab_pin.sym} 660 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M6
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
T {as M4} 650 20 0 0 0.2 0.2 {}
N 620 -20 660 -20 {lab=vss}
C {lab_pin.sym} 660 -20 0 1 {name=l4 sig_type=std_logic lab=vss}
N 620 -150 620 -50 {lab=out_p}
N 580 -180 540 -180 {lab=in_n}
N 580 -20 540 -20 {lab=in_n}
N 540 -180 540 -20 {lab=in_n}
N 480 -60 540 -60 {lab=in_n}
C {ipin.sym} 480 -60 0 0 {name=p2 lab=in_n}
N 620 10 620 80 {lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M2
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
T {shared by both halves, four times
the bias replica's diode} 480 190 0 0 0.2 0.2 {}
N 420 130 420 80 {lab=sn}
N 420 190 420 440 {lab=vss}
N 420 160 460 160 {lab=vss}
N 460 160 460 440 {lab=vss}
N 300 160 380 160 {lab=vbn}
C {ipin.sym} 300 160 0 0 {name=p8 lab=vbn}
N 220 -120 920 -120 {lab=out_n}
N 620 -80 840 -80 {lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M8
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
T {long and weak, so the starved
pair always wins the latch} 880 120 0 0 0.2 0.2 {}
N 920 -210 920 -440 {lab=vdd}
N 920 -180 960 -180 {lab=vdd}
N 960 -180 960 -440 {lab=vdd}
N 920 10 920 440 {lab=vss}
N 920 -20 960 -20 {lab=vss}
N 960 -20 960 440 {lab=vss}
N 920 -150 920 -50 {lab=out_n}
N 880 -180 840 -180 {lab=out_p}
N 880 -20 840 -20 {lab=out_p}
N 840 -180 840 -20 {lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=M10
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
N 1220 -210 1220 -440 {lab=vdd}
N 1220 -180 1260 -180 {lab=vdd}
N 1260 -180 1260 -440 {lab=vdd}
N 1220 10 1220 440 {lab=vss}
N 1220 -20 1260 -20 {lab=vss}
N 1260 -20 1260 440 {lab=vss}
N 1220 -150 1220 -50 {lab=out_p}
N 1180 -180 1140 -180 {lab=out_n}
N 1180 -20 1140 -20 {lab=out_n}
N 1140 -180 1140 -20 {lab=out_n}
N 920 -120 1140 -120 {lab=out_n}
N 840 -80 1220 -80 {lab=out_p}
N 1040 -120 1040 -300 {lab=out_n}
C {opin.sym} 1040 -300 3 0 {name=p4 lab=out_n}
N 1080 -80 1080 300 {lab=out_p}
C {opin.sym} 1080 300 1 0 {name=p3 lab=out_p}
N 1140 -120 1440 -120 {lab=out_n}
N 1220 -80 1740 -80 {lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -180 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -20 0 0 {name=M12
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
T {drives a capture flop pin and its
wire; small, to load out_n lightly} 1480 120 0 0 0.2 0.2 {}
N 1520 -210 1520 -440 {lab=vdd}
N 1520 -180 1560 -180 {lab=vdd}
N 1560 -180 1560 -440 {lab=vdd}
N 1520 10 1520 440 {lab=vss}
N 1520 -20 1560 -20 {lab=vss}
N 1560 -20 1560 440 {lab=vss}
N 1520 -150 1520 -50 {lab=tap}
N 1480 -180 1440 -180 {lab=out_n}
N 1480 -20 1440 -20 {lab=out_n}
N 1440 -180 1440 -20 {lab=out_n}
N 1520 -100 1640 -100 {lab=tap}
C {opin.sym} 1640 -100 0 0 {name=p5 lab=tap}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -20 0 0 {name=M14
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
T {as M11 and M12} 1780 120 0 0 0.2 0.2 {}
N 1820 -210 1820 -440 {lab=vdd}
N 1820 -180 1860 -180 {lab=vdd}
N 1860 -180 1860 -440 {lab=vdd}
N 1820 10 1820 440 {lab=vss}
N 1820 -20 1860 -20 {lab=vss}
N 1860 -20 1860 440 {lab=vss}
N 1820 -150 1820 -50 {lab=tapn}
N 1780 -180 1740 -180 {lab=out_p}
N 1780 -20 1740 -20 {lab=out_p}
N 1740 -180 1740 -20 {lab=out_p}
N 1820 -100 1940 -100 {lab=tapn}
C {opin.sym} 1940 -100 0 0 {name=p6 lab=tapn}
