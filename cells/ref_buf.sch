v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=ref_clk}
C {opin.sym} 2200 0 0 0 {name=p2 lab=ref_p}
C {opin.sym} 2200 400 0 0 {name=p3 lab=ref_n}
C {opin.sym} 2200 900 0 0 {name=p4 lab=ref}
C {iopin.sym} -160 -150 0 1 {name=p5 lab=vdd}
C {iopin.sym} -160 1450 0 1 {name=p6 lab=vss}
N -160 -150 2300 -150 {lab=vdd}
N 340 150 2360 150 {lab=vss}
N -100 250 1700 250 {lab=vdd}
N 80 550 2360 550 {lab=vss}
N -100 750 2300 750 {lab=vdd}
N 340 1050 2360 1050 {lab=vss}
N -100 1150 1460 1150 {lab=vdd}
N -160 1450 2360 1450 {lab=vss}
N -100 -150 -100 1150 {lab=vdd}
N 2360 150 2360 1450 {lab=vss}
T {line drivers} -60 -200 0 0 0.3 0.3 {}
T {reference replica and buffer} -60 700 0 0 0.3 0.3 {}
N 40 0 220 0 {lab=ref_clk}
N 220 0 300 0 {lab=ref_clk}
N 220 0 220 280 {lab=ref_clk}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=Mip
W=2.7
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
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=Min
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
N 300 -60 300 60 {lab=ref_clk}
N 340 -30 340 30 {lab=a}
N 340 -90 340 -150 {lab=vdd}
N 340 90 340 150 {lab=vss}
N 340 -60 380 -60 {lab=vdd}
C {lab_pin.sym} 380 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 340 60 380 60 {lab=vss}
C {lab_pin.sym} 380 60 0 1 {name=l2 sig_type=std_logic lab=vss}
T {input inverter, sized against
the pass gate so the rising
and falling launches keep time} 370 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 340 2 1 {name=Mtp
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
C {sky130_fd_pr/nfet_01v8.sym} 340 340 0 1 {name=Mtn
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
N 120 310 120 280 {lab=ref_clk}
N 120 280 220 280 {lab=ref_clk}
N 220 280 320 280 {lab=ref_clk}
N 320 280 320 310 {lab=ref_clk}
N 120 370 120 400 {lab=b}
N 120 400 320 400 {lab=b}
N 320 370 320 400 {lab=b}
N 80 340 80 550 {lab=vss}
N 360 340 360 250 {lab=vdd}
N 120 340 160 340 {lab=vdd}
C {lab_pin.sym} 160 340 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 320 340 280 340 {lab=vss}
C {lab_pin.sym} 280 340 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pass gate, the non-inverting
path with about one
inverter's delay} 130 420 0 0 0.2 0.2 {}
N 340 0 600 0 {lab=a}
C {lab_wire.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=a}
N 600 0 1020 0 {lab=a}
N 1020 0 1300 0 {lab=a}
N 600 0 600 340 {lab=a}
N 600 340 660 340 {lab=a}
N 320 400 700 400 {lab=b}
C {lab_wire.sym} 560 400 0 0 {name=l6 sig_type=std_logic lab=b}
N 700 400 920 400 {lab=b}
N 920 400 1300 400 {lab=b}
N 920 400 920 60 {lab=b}
N 920 60 980 60 {lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 680 340 0 0 {name=Mlap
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
C {sky130_fd_pr/nfet_01v8.sym} 680 460 0 0 {name=Mlan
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
N 660 340 660 460 {lab=a}
N 700 370 700 430 {lab=b}
N 700 310 700 250 {lab=vdd}
N 700 490 700 550 {lab=vss}
N 700 340 740 340 {lab=vdd}
C {lab_pin.sym} 740 340 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 700 460 740 460 {lab=vss}
C {lab_pin.sym} 740 460 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small cross pair aligns a and b} 730 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=Mlbp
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=Mlbn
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
N 980 -60 980 60 {lab=b}
N 1020 -30 1020 30 {lab=a}
N 1020 -90 1020 -150 {lab=vdd}
N 1020 90 1020 150 {lab=vss}
N 1020 -60 1060 -60 {lab=vdd}
C {lab_pin.sym} 1060 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 1020 60 1060 60 {lab=vss}
C {lab_pin.sym} 1060 60 0 1 {name=l10 sig_type=std_logic lab=vss}
T {as Mlap and Mlan} 1050 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -60 0 0 {name=M3p
W=1.8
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 60 0 0 {name=M3n
W=1.2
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
N 1300 -60 1300 60 {lab=a}
N 1340 -30 1340 30 {lab=ref_p}
N 1340 -90 1340 -150 {lab=vdd}
N 1340 90 1340 150 {lab=vss}
N 1340 -60 1380 -60 {lab=vdd}
C {lab_pin.sym} 1380 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 1340 60 1380 60 {lab=vss}
C {lab_pin.sym} 1380 60 0 1 {name=l12 sig_type=std_logic lab=vss}
T {identical line drivers, slow
edge like a cell output, for
the input of two cells} 1370 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 340 0 0 {name=M5p
W=1.8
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 460 0 0 {name=M5n
W=1.2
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
N 1300 340 1300 460 {lab=b}
N 1340 370 1340 430 {lab=ref_n}
N 1340 310 1340 250 {lab=vdd}
N 1340 490 1340 550 {lab=vss}
N 1340 340 1380 340 {lab=vdd}
C {lab_pin.sym} 1380 340 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1340 460 1380 460 {lab=vss}
C {lab_pin.sym} 1380 460 0 1 {name=l14 sig_type=std_logic lab=vss}
T {as M3p and M3n} 1370 495 0 0 0.2 0.2 {}
N 1340 0 1560 0 {lab=ref_p}
N 1560 0 1980 0 {lab=ref_p}
N 1980 0 2200 0 {lab=ref_p}
N 1560 0 1560 340 {lab=ref_p}
N 1560 340 1620 340 {lab=ref_p}
N 1340 400 1660 400 {lab=ref_n}
N 1660 400 1880 400 {lab=ref_n}
N 1880 400 2200 400 {lab=ref_n}
N 1880 400 1880 60 {lab=ref_n}
N 1880 60 1940 60 {lab=ref_n}
C {sky130_fd_pr/pfet_01v8.sym} 1640 340 0 0 {name=M6p
W=2.4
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 460 0 0 {name=M6n
W=2.4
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
N 1620 340 1620 460 {lab=ref_p}
N 1660 370 1660 430 {lab=ref_n}
N 1660 310 1660 250 {lab=vdd}
N 1660 490 1660 550 {lab=vss}
N 1660 340 1700 340 {lab=vdd}
C {lab_pin.sym} 1700 340 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1660 460 1700 460 {lab=vss}
C {lab_pin.sym} 1700 460 0 1 {name=l16 sig_type=std_logic lab=vss}
T {strong cross pair makes ref_p and
ref_n switch together, so both
halves of the line start alike} 1690 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -60 0 0 {name=M7p
W=2.4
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 60 0 0 {name=M7n
W=2.4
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
N 1940 -60 1940 60 {lab=ref_n}
N 1980 -30 1980 30 {lab=ref_p}
N 1980 -90 1980 -150 {lab=vdd}
N 1980 90 1980 150 {lab=vss}
N 1980 -60 2020 -60 {lab=vdd}
C {lab_pin.sym} 2020 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1980 60 2020 60 {lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l18 sig_type=std_logic lab=vss}
T {as M6p and M6n} 2010 95 0 0 0.2 0.2 {}
N 220 900 300 900 {lab=a}
C {lab_pin.sym} 220 900 0 0 {name=l19 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 320 840 0 0 {name=M9p
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=M9n
W=2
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
N 300 840 300 960 {lab=a}
N 340 870 340 930 {lab=ref_slow}
N 340 810 340 750 {lab=vdd}
N 340 990 340 1050 {lab=vss}
N 340 840 380 840 {lab=vdd}
C {lab_pin.sym} 380 840 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 340 960 380 960 {lab=vss}
C {lab_pin.sym} 380 960 0 1 {name=l21 sig_type=std_logic lab=vss}
T {replica of the line drivers,
a little stronger for the
buffer delay} 370 995 0 0 0.2 0.2 {}
N 220 1300 300 1300 {lab=b}
C {lab_pin.sym} 220 1300 0 0 {name=l22 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 320 1240 0 0 {name=M9bp
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 320 1360 0 0 {name=M9bn
W=2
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
N 300 1240 300 1360 {lab=b}
N 340 1270 340 1330 {lab=ref_slowb}
N 340 1210 340 1150 {lab=vdd}
N 340 1390 340 1450 {lab=vss}
N 340 1240 380 1240 {lab=vdd}
C {lab_pin.sym} 380 1240 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 340 1360 380 1360 {lab=vss}
C {lab_pin.sym} 380 1360 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as M9p and M9n} 370 1395 0 0 0.2 0.2 {}
N 340 900 600 900 {lab=ref_slow}
C {lab_wire.sym} 560 900 0 0 {name=l25 sig_type=std_logic lab=ref_slow}
N 600 900 1020 900 {lab=ref_slow}
N 1020 900 1300 900 {lab=ref_slow}
N 1300 900 1620 900 {lab=ref_slow}
N 600 900 600 1240 {lab=ref_slow}
N 600 1240 660 1240 {lab=ref_slow}
N 340 1300 700 1300 {lab=ref_slowb}
C {lab_wire.sym} 560 1300 0 0 {name=l26 sig_type=std_logic lab=ref_slowb}
N 700 1300 920 1300 {lab=ref_slowb}
N 920 1300 1300 1300 {lab=ref_slowb}
N 920 1300 920 960 {lab=ref_slowb}
N 920 960 980 960 {lab=ref_slowb}
C {sky130_fd_pr/pfet_01v8.sym} 680 1240 0 0 {name=Mrlap
W=2.4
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
C {sky130_fd_pr/nfet_01v8.sym} 680 1360 0 0 {name=Mrlan
W=2.4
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
N 660 1240 660 1360 {lab=ref_slow}
N 700 1270 700 1330 {lab=ref_slowb}
N 700 1210 700 1150 {lab=vdd}
N 700 1390 700 1450 {lab=vss}
N 700 1240 740 1240 {lab=vdd}
C {lab_pin.sym} 740 1240 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 700 1360 740 1360 {lab=vss}
C {lab_pin.sym} 740 1360 0 1 {name=l28 sig_type=std_logic lab=vss}
T {replica of the output cross
pair, so ref keeps time with
the line input over the corners} 730 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 840 0 0 {name=Mrlbp
W=2.4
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=Mrlbn
W=2.4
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
N 980 840 980 960 {lab=ref_slowb}
N 1020 870 1020 930 {lab=ref_slow}
N 1020 810 1020 750 {lab=vdd}
N 1020 990 1020 1050 {lab=vss}
N 1020 840 1060 840 {lab=vdd}
C {lab_pin.sym} 1060 840 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1020 960 1060 960 {lab=vss}
C {lab_pin.sym} 1060 960 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as Mrlap and Mrlan} 1050 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 840 0 0 {name=M10p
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=M10n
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
N 1300 840 1300 960 {lab=ref_slow}
N 1340 810 1340 750 {lab=vdd}
N 1340 870 1340 880 {lab=vdd}
N 1340 880 1430 880 {lab=vdd}
N 1430 880 1430 750 {lab=vdd}
N 1340 990 1340 1050 {lab=vss}
N 1340 930 1340 920 {lab=vss}
N 1340 920 1430 920 {lab=vss}
N 1430 920 1430 1050 {lab=vss}
N 1340 840 1380 840 {lab=vdd}
C {lab_pin.sym} 1380 840 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1340 960 1380 960 {lab=vss}
C {lab_pin.sym} 1380 960 0 1 {name=l32 sig_type=std_logic lab=vss}
T {replica of two
cell inputs} 1445 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1240 0 0 {name=M10bp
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 1360 0 0 {name=M10bn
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
N 1300 1240 1300 1360 {lab=ref_slowb}
N 1340 1210 1340 1150 {lab=vdd}
N 1340 1270 1340 1280 {lab=vdd}
N 1340 1280 1430 1280 {lab=vdd}
N 1430 1280 1430 1150 {lab=vdd}
N 1340 1390 1340 1450 {lab=vss}
N 1340 1330 1340 1320 {lab=vss}
N 1340 1320 1430 1320 {lab=vss}
N 1430 1320 1430 1450 {lab=vss}
N 1340 1240 1380 1240 {lab=vdd}
C {lab_pin.sym} 1380 1240 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1340 1360 1380 1360 {lab=vss}
C {lab_pin.sym} 1380 1360 0 1 {name=l34 sig_type=std_logic lab=vss}
T {as M10p and M10n} 1445 1395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 840 0 0 {name=M11p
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 960 0 0 {name=M11n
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
N 1620 840 1620 960 {lab=ref_slow}
N 1660 870 1660 930 {lab=ref_mid}
N 1660 810 1660 750 {lab=vdd}
N 1660 990 1660 1050 {lab=vss}
N 1660 840 1700 840 {lab=vdd}
C {lab_pin.sym} 1700 840 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1660 960 1700 960 {lab=vss}
C {lab_pin.sym} 1700 960 0 1 {name=l36 sig_type=std_logic lab=vss}
T {buffer} 1670 995 0 0 0.2 0.2 {}
N 1660 900 1940 900 {lab=ref_mid}
C {lab_wire.sym} 1900 900 0 0 {name=l37 sig_type=std_logic lab=ref_mid}
C {sky130_fd_pr/pfet_01v8.sym} 1960 840 0 0 {name=M12p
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 960 0 0 {name=M12n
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
N 1940 840 1940 960 {lab=ref_mid}
N 1980 870 1980 930 {lab=ref}
N 1980 810 1980 750 {lab=vdd}
N 1980 990 1980 1050 {lab=vss}
N 1980 840 2020 840 {lab=vdd}
C {lab_pin.sym} 2020 840 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1980 960 2020 960 {lab=vss}
C {lab_pin.sym} 2020 960 0 1 {name=l39 sig_type=std_logic lab=vss}
T {drives the pfd and
the column clock net} 1990 995 0 0 0.2 0.2 {}
N 1980 900 2120 900 {lab=ref}
N 2120 900 2200 900 {lab=ref}
N 2120 900 2120 930 {lab=ref}
N 2120 990 2120 1050 {lab=vss}
C {capa.sym} 2120 960 0 0 {name=C1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
T {wire estimate,
column clock net} 2140 995 0 0 0.2 0.2 {}
