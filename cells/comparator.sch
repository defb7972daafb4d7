v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 120 0 0 {name=p_col lab=col}
C {ipin.sym} 200 -160 0 0 {name=p_ramp lab=ramp}
C {ipin.sym} 890 150 0 0 {name=p_az lab=az}
C {opin.sym} 3440 260 0 0 {name=p_stop lab=stop}
C {iopin.sym} 100 -300 0 1 {name=p_ibias lab=ibias}
C {iopin.sym} 100 -360 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 100 680 0 1 {name=p_vss lab=vss}
N 100 -360 3260 -360 {lab=vdd}
N 100 680 3360 680 {lab=vss}
N 100 -300 2980 -300 {lab=ibias}
T {input and first stage} 200 -420 0 0 0.3 0.3 {}
T {second stage} 1800 -420 0 0 0.3 0.3 {}
T {third stage} 2420 -420 0 0 0.3 0.3 {}
T {output} 2900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -100 2 0 {name=Cr model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {equal to Cp so the ramp and
column steps sum alike} 205 -205 0 0 0.2 0.2 {}
N 200 -160 340 -160 {lab=ramp}
N 340 -160 340 -130 {lab=ramp}
N 340 -70 340 0 {lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 60 0 0 {name=Cp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {about 1.5 pF, large against the
pair's gate load, division 0.48} 205 140 0 0 0.2 0.2 {}
N 200 120 340 120 {lab=col}
N 340 120 340 90 {lab=col}
N 340 0 340 30 {lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 50 0 0 {name=Cref model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
T {matches the summing node's
total capacitance} 1560 100 0 0 0.2 0.2 {}
N 1080 0 1220 0 {lab=sn}
N 1220 0 1380 0 {lab=sn}
N 1380 0 1540 0 {lab=sn}
C {lab_wire.sym} 1300 0 0 0 {name=l1 sig_type=std_logic lab=sn}
N 1540 0 1540 20 {lab=sn}
N 1540 80 1540 140 {lab=vss}
N 1540 140 1380 140 {lab=vss}
C {capa.sym} 480 50 0 0 {name=Cwsp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire estimate} 545 40 0 0 0.2 0.2 {}
N 340 0 480 0 {lab=sp}
N 480 0 640 0 {lab=sp}
C {lab_wire.sym} 580 0 0 0 {name=l2 sig_type=std_logic lab=sp}
N 480 0 480 20 {lab=sp}
N 480 80 480 100 {lab=vss}
N 480 100 480 680 {lab=vss}
C {capa.sym} 1380 50 0 0 {name=Cwsn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire estimate} 1370 40 0 1 0.2 0.2 {}
N 1380 0 1380 20 {lab=sn}
N 1380 80 1380 100 {lab=vss}
N 1380 100 1380 140 {lab=vss}
N 1380 140 1380 680 {lab=vss}
C {ammeter.sym} 740 200 1 0 {name=Vazm savecurrent=false spice_ignore=0}
T {loop probe, a short
in layout} 690 150 0 0 0.2 0.2 {}
N 770 200 820 200 {lab=o1m}
N 820 30 820 200 {lab=o1m}
N 820 200 820 240 {lab=o1m}
N 820 240 820 480 {lab=o1m}
N 820 480 820 530 {lab=o1m}
C {ammeter.sym} 1120 200 3 0 {name=Vazp savecurrent=false spice_ignore=0}
T {loop probe, a short
in layout} 1060 150 0 0 0.2 0.2 {}
N 1040 200 1090 200 {lab=o1p}
N 1040 30 1040 200 {lab=o1p}
N 1040 200 1040 280 {lab=o1p}
N 1040 280 1040 480 {lab=o1p}
N 1040 480 1040 530 {lab=o1p}
C {sky130_fd_pr/nfet_01v8.sym} 660 100 0 1 {name=Mazp
L=0.15
W=4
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
T {well below 1 kohm at the
0.7 V auto-zero level} 530 225 0 0 0.2 0.2 {}
N 640 0 640 70 {lab=sp}
N 640 130 640 200 {lab=fbm}
N 640 200 710 200 {lab=fbm}
C {lab_wire.sym} 675 200 0 0 {name=l3 sig_type=std_logic lab=fbm}
N 640 100 480 100 {lab=vss}
N 680 100 930 100 {lab=az}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mazn
L=0.15
W=4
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
T {same as Mazp so the
injected charge cancels} 1230 150 0 0 0.2 0.2 {}
N 1220 0 1220 70 {lab=sn}
N 1220 130 1220 200 {lab=fbp}
N 1220 200 1150 200 {lab=fbp}
C {lab_wire.sym} 1185 200 0 0 {name=l4 sig_type=std_logic lab=fbp}
N 1220 100 1380 100 {lab=vss}
N 930 100 1180 100 {lab=az}
N 930 100 930 150 {lab=az}
N 890 150 930 150 {lab=az}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 910 -220 0 0 {name=Mt1
L=2
W=128
nf=8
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
T {32 diode units, about 72 uA,
for the first pair's gm} 870 -240 0 1 0.2 0.2 {}
N 890 -220 890 -300 {lab=ibias}
N 930 -250 930 -270 {lab=vdd}
N 930 -270 930 -360 {lab=vdd}
N 930 -220 960 -220 {lab=vdd}
N 960 -220 960 -270 {lab=vdd}
N 960 -270 930 -270 {lab=vdd}
N 930 -190 930 -80 {lab=t1}
N 820 -80 850 -80 {lab=t1}
N 850 -80 930 -80 {lab=t1}
N 930 -80 1010 -80 {lab=t1}
N 1010 -80 1040 -80 {lab=t1}
C {lab_wire.sym} 890 -80 0 0 {name=l5 sig_type=std_logic lab=t1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -220 0 0 {name=Mt2
L=2
W=24
nf=4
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
T {about 13 uA for the second pair} 1940 -240 0 1 0.2 0.2 {}
N 1960 -220 1960 -300 {lab=ibias}
N 2000 -250 2000 -270 {lab=vdd}
N 2000 -270 2000 -360 {lab=vdd}
N 2000 -220 2030 -220 {lab=vdd}
N 2030 -220 2030 -270 {lab=vdd}
N 2030 -270 2000 -270 {lab=vdd}
N 2000 -190 2000 -80 {lab=t2}
N 1880 -80 1910 -80 {lab=t2}
N 1910 -80 2000 -80 {lab=t2}
N 2000 -80 2120 -80 {lab=t2}
N 2120 -80 2150 -80 {lab=t2}
C {lab_wire.sym} 2060 -80 0 0 {name=l6 sig_type=std_logic lab=t2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2670 -220 0 0 {name=Mt3
L=2
W=12
nf=2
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
T {about 6.6 uA for the
single-ended stage} 2630 -240 0 1 0.2 0.2 {}
N 2650 -220 2650 -300 {lab=ibias}
N 2690 -250 2690 -270 {lab=vdd}
N 2690 -270 2690 -360 {lab=vdd}
N 2690 -220 2720 -220 {lab=vdd}
N 2720 -220 2720 -270 {lab=vdd}
N 2720 -270 2690 -270 {lab=vdd}
N 2690 -190 2690 -80 {lab=t3}
N 2600 -80 2630 -80 {lab=t3}
N 2630 -80 2690 -80 {lab=t3}
N 2690 -80 2780 -80 {lab=t3}
N 2780 -80 2810 -80 {lab=t3}
C {lab_wire.sym} 2735 -80 0 0 {name=l7 sig_type=std_logic lab=t3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -220 0 0 {name=Mt4
L=2
W=4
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
T {2.5 uA pull-up of the
output gain stage} 2960 -240 0 1 0.2 0.2 {}
N 2980 -220 2980 -300 {lab=ibias}
N 3020 -250 3020 -270 {lab=vdd}
N 3020 -270 3020 -360 {lab=vdd}
N 3020 -220 3050 -220 {lab=vdd}
N 3050 -220 3050 -270 {lab=vdd}
N 3050 -270 3020 -270 {lab=vdd}
N 3020 -190 3020 260 {lab=o4}
N 3020 260 3020 510 {lab=o4}
N 3020 260 3140 260 {lab=o4}
C {lab_wire.sym} 3080 260 0 0 {name=l8 sig_type=std_logic lab=o4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M1p
L=0.5
W=120
nf=12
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
T {wide, near weak inversion,
0.53 mS, large area against
flicker noise} 640 -100 0 0 0.2 0.2 {}
N 640 0 780 0 {lab=sp}
N 820 -30 820 -80 {lab=t1}
N 820 0 850 0 {lab=t1}
N 850 0 850 -80 {lab=t1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 0 0 1 {name=M1n
L=0.5
W=120
nf=12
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
T {matched to M1p} 1070 -60 0 0 0.2 0.2 {}
N 1040 -30 1040 -80 {lab=t1}
N 1040 0 1010 0 {lab=t1}
N 1010 0 1010 -80 {lab=t1}
C {sky130_fd_pr/res_high_po.sym} 820 560 0 0 {name=R1m
W=1
L=58.7
model=res_high_po
spiceprefix=X
mult=1}
T {19 kohm, 0.7 V at 36 uA
sets the auto-zero level} 830 600 0 0 0.2 0.2 {}
N 800 560 780 560 {lab=vss}
N 780 560 780 680 {lab=vss}
N 820 590 820 680 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 560 0 1 {name=R1p
W=1
L=58.7
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R1m} 1090 610 0 0 0.2 0.2 {}
N 1060 560 1080 560 {lab=vss}
N 1080 560 1080 680 {lab=vss}
N 1040 590 1040 680 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 560 0 0 {name=C1m model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {with R1m, the
deliberate pole
near 20 MHz} 530 595 0 0 0.2 0.2 {}
N 820 480 660 480 {lab=o1m}
N 660 480 660 530 {lab=o1m}
N 660 590 660 680 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=C1p model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {matched to C1m} 1210 610 0 0 0.2 0.2 {}
N 1040 480 1200 480 {lab=o1p}
N 1200 480 1200 530 {lab=o1p}
N 1200 590 1200 680 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M2a
L=0.5
W=32
nf=4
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
T {6.7 uA a side, wide for
gm near weak inversion} 2170 -60 0 0 0.2 0.2 {}
N 1040 280 2040 280 {lab=o1p}
C {lab_wire.sym} 1500 280 0 0 {name=l9 sig_type=std_logic lab=o1p}
N 2040 280 2040 0 {lab=o1p}
N 2040 0 2080 0 {lab=o1p}
N 2120 -30 2120 -80 {lab=t2}
N 2120 0 2150 0 {lab=t2}
N 2150 0 2150 -80 {lab=t2}
N 2120 30 2120 400 {lab=o2m}
N 2120 400 2120 530 {lab=o2m}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 0 0 0 {name=M2b
L=0.5
W=32
nf=4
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
T {matched to M2a} 1860 -50 0 1 0.2 0.2 {}
N 820 240 1800 240 {lab=o1m}
C {lab_wire.sym} 1500 240 0 0 {name=l10 sig_type=std_logic lab=o1m}
N 1800 240 1800 0 {lab=o1m}
N 1800 0 1840 0 {lab=o1m}
N 1880 -30 1880 -80 {lab=t2}
N 1880 0 1910 0 {lab=t2}
N 1910 0 1910 -80 {lab=t2}
N 1880 30 1880 320 {lab=o2p}
N 1880 320 1880 530 {lab=o2p}
C {sky130_fd_pr/res_high_po.sym} 2120 560 0 1 {name=R2m
W=1
L=292
model=res_high_po
spiceprefix=X
mult=1}
T {93 kohm, about 0.64 V, close
to the first stage level} 2180 560 0 0 0.2 0.2 {}
N 2140 560 2160 560 {lab=vss}
N 2160 560 2160 680 {lab=vss}
N 2120 590 2120 680 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 560 0 0 {name=R2p
W=1
L=292
model=res_high_po
spiceprefix=X
mult=1}
T {matched to R2m} 1830 540 0 1 0.2 0.2 {}
N 1860 560 1840 560 {lab=vss}
N 1840 560 1840 680 {lab=vss}
N 1880 590 1880 680 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 0 0 0 {name=M3a
L=2
W=8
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
T {3.3 uA a side, long
for output resistance} 2530 -60 0 1 0.2 0.2 {}
N 1880 320 2220 320 {lab=o2p}
C {lab_wire.sym} 1960 320 0 0 {name=l11 sig_type=std_logic lab=o2p}
N 2220 320 2450 320 {lab=o2p}
N 2450 320 2540 320 {lab=o2p}
N 2540 320 2540 0 {lab=o2p}
N 2540 0 2560 0 {lab=o2p}
N 2600 -30 2600 -80 {lab=t3}
N 2600 0 2630 0 {lab=t3}
N 2630 0 2630 -80 {lab=t3}
N 2600 30 2600 460 {lab=d3}
N 2600 460 2600 510 {lab=d3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 0 0 0 {name=M3b
L=2
W=8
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
T {matched to M3a} 2840 -50 0 0 0.2 0.2 {}
N 2120 400 2220 400 {lab=o2m}
N 2220 400 2450 400 {lab=o2m}
N 2450 400 2700 400 {lab=o2m}
C {lab_wire.sym} 2500 400 0 0 {name=l12 sig_type=std_logic lab=o2m}
N 2700 400 2700 0 {lab=o2m}
N 2700 0 2740 0 {lab=o2m}
N 2780 -30 2780 -80 {lab=t3}
N 2780 0 2810 0 {lab=t3}
N 2810 0 2810 -80 {lab=t3}
N 2780 30 2780 460 {lab=o3}
N 2780 460 2780 510 {lab=o3}
N 2780 460 2940 460 {lab=o3}
C {lab_wire.sym} 2860 460 0 0 {name=l13 sig_type=std_logic lab=o3}
C {sky130_fd_pr/nfet_01v8.sym} 2620 540 0 1 {name=M4a
L=4
W=4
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
T {mirror load, long for
output resistance} 2610 600 0 0 0.2 0.2 {}
N 2600 460 2680 460 {lab=d3}
C {lab_wire.sym} 2640 460 0 0 {name=l14 sig_type=std_logic lab=d3}
N 2680 460 2680 540 {lab=d3}
N 2640 540 2680 540 {lab=d3}
N 2600 570 2600 680 {lab=vss}
N 2600 540 2560 540 {lab=vss}
N 2560 540 2560 680 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 540 0 0 {name=M4b
L=4
W=4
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
T {matched to M4a} 2830 600 0 0 0.2 0.2 {}
N 2680 540 2740 540 {lab=d3}
N 2780 570 2780 680 {lab=vss}
N 2780 540 2820 540 {lab=vss}
N 2820 540 2820 680 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 540 0 0 {name=M5
L=4
W=4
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
T {trips at 2.5 uA near the
mirror's gate voltage} 3070 600 0 0 0.2 0.2 {}
N 2940 460 2940 540 {lab=o3}
N 2940 540 2980 540 {lab=o3}
N 3020 570 3020 680 {lab=vss}
N 3020 540 3060 540 {lab=vss}
N 3060 540 3060 680 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=M6n
L=0.15
W=1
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
T {output inverter} 3130 340 0 1 0.2 0.2 {}
N 3140 260 3140 320 {lab=o4}
N 3140 320 3180 320 {lab=o4}
N 3220 260 3220 290 {lab=stop}
N 3220 350 3220 680 {lab=vss}
N 3220 320 3260 320 {lab=vss}
N 3260 320 3260 680 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=M6p
L=0.15
W=2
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
T {twice the nfet for
balanced edges} 3290 150 0 0 0.2 0.2 {}
N 3140 200 3180 200 {lab=o4}
N 3140 200 3140 260 {lab=o4}
N 3220 230 3220 260 {lab=stop}
N 3220 170 3220 -360 {lab=vdd}
N 3220 200 3260 200 {lab=vdd}
N 3260 200 3260 -360 {lab=vdd}
C {capa.sym} 3360 320 0 0 {name=Cwstop
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {wire estimate} 3415 330 0 0 0.2 0.2 {}
N 3220 260 3360 260 {lab=stop}
N 3360 260 3440 260 {lab=stop}
N 3360 260 3360 290 {lab=stop}
N 3360 350 3360 680 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 350 2 0 {name=C2m model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {about 0.2 pF across o2 with C2p,
the band-limiting pole near 4 MHz} 2330 250 0 0 0.2 0.2 {}
N 2450 380 2450 400 {lab=o2m}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 350 0 0 {name=C2p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {turned round against C2m so each
output sees one bottom plate} 2170 420 0 0 0.2 0.2 {}
N 2220 380 2220 400 {lab=o2m}
