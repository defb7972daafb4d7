v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_col lab=col}
C {ipin.sym} -300 30 0 0 {name=p_ramp lab=ramp}
C {ipin.sym} -300 60 0 0 {name=p_az lab=az}
C {opin.sym} -300 90 0 0 {name=p_stop lab=stop}
C {iopin.sym} -300 120 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -300 150 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cr model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=ramp}
T {equal to Cp so the ramp and column steps sum alike} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=Cp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=col}
T {about 1.5 pF, large against the pair's gate load, division 0.48} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cref model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=sn}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {matches the summing node's total capacitance} 900 40 0 0 0.2 0.2 {}
C {capa.sym} 1260 0 0 0 {name=Cwsp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wire estimate} 1320 40 0 0 0.2 0.2 {}
C {capa.sym} 1680 0 0 0 {name=Cwsn
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1680 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire estimate} 1740 40 0 0 0.2 0.2 {}
C {ammeter.sym} 2100 0 0 0 {name=Vazm savecurrent=false spice_ignore=0}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 2100 30 0 1 {name=l12 sig_type=std_logic lab=fbm}
T {loop probe, a short in layout} 2160 40 0 0 0.2 0.2 {}
C {ammeter.sym} 0 260 0 0 {name=Vazp savecurrent=false spice_ignore=0}
C {lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 0 290 0 1 {name=l14 sig_type=std_logic lab=fbp}
T {loop probe, a short in layout} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=Mazp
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
C {lab_pin.sym} 440 230 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 260 0 0 {name=l16 sig_type=std_logic lab=az}
C {lab_pin.sym} 440 290 0 1 {name=l17 sig_type=std_logic lab=fbm}
C {lab_pin.sym} 440 260 0 1 {name=l18 sig_type=std_logic lab=vss}
T {well below 1 kohm at the 0.7 V auto-zero level} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=Mazn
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
C {lab_pin.sym} 860 230 0 1 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 260 0 0 {name=l20 sig_type=std_logic lab=az}
C {lab_pin.sym} 860 290 0 1 {name=l21 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 860 260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {same as Mazp so the injected charge cancels} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=Mt1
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
C {lab_pin.sym} 1280 290 0 1 {name=l23 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 260 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 260 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {32 diode units, about 72 uA, for the first pair's gm} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=Mt2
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
C {lab_pin.sym} 1700 290 0 1 {name=l27 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1660 260 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {about 13 uA for the second pair} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=Mt3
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
C {lab_pin.sym} 2120 290 0 1 {name=l31 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2080 260 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {about 6.6 uA for the single-ended stage} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Mt4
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
C {lab_pin.sym} 20 550 0 1 {name=l35 sig_type=std_logic lab=o4}
C {lab_pin.sym} -20 520 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 490 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {2.5 uA pull-up of the output gain stage} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=M1p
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
C {lab_pin.sym} 440 550 0 1 {name=l39 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 400 520 0 0 {name=l40 sig_type=std_logic lab=sp}
C {lab_pin.sym} 440 490 0 1 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 440 520 0 1 {name=l42 sig_type=std_logic lab=t1}
T {wide, near weak inversion, 0.53 mS, large area against flicker noise} 480 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=M1n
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
C {lab_pin.sym} 860 550 0 1 {name=l43 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 820 520 0 0 {name=l44 sig_type=std_logic lab=sn}
C {lab_pin.sym} 860 490 0 1 {name=l45 sig_type=std_logic lab=t1}
C {lab_pin.sym} 860 520 0 1 {name=l46 sig_type=std_logic lab=t1}
T {matched to M1p} 900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 520 0 0 {name=R1m
W=1
L=58.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 490 0 1 {name=l47 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 1260 550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 520 0 0 {name=l49 sig_type=std_logic lab=vss}
T {19 kohm, 0.7 V at 36 uA sets the auto-zero level} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=R1p
W=1
L=58.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 490 0 1 {name=l50 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1680 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matched to R1m} 1740 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=C1m model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l53 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 2100 550 0 1 {name=l54 sig_type=std_logic lab=vss}
T {with R1m, the deliberate pole near 20 MHz} 2160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C1p model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l55 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 0 810 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matched to C1m} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=M2a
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
C {lab_pin.sym} 440 810 0 1 {name=l57 sig_type=std_logic lab=o2m}
C {lab_pin.sym} 400 780 0 0 {name=l58 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 440 750 0 1 {name=l59 sig_type=std_logic lab=t2}
C {lab_pin.sym} 440 780 0 1 {name=l60 sig_type=std_logic lab=t2}
T {6.7 uA a side, wide for gm near weak inversion} 480 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=M2b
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
C {lab_pin.sym} 860 810 0 1 {name=l61 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 820 780 0 0 {name=l62 sig_type=std_logic lab=o1m}
C {lab_pin.sym} 860 750 0 1 {name=l63 sig_type=std_logic lab=t2}
C {lab_pin.sym} 860 780 0 1 {name=l64 sig_type=std_logic lab=t2}
T {matched to M2a} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=R2m
W=1
L=292
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 750 0 1 {name=l65 sig_type=std_logic lab=o2m}
C {lab_pin.sym} 1260 810 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 780 0 0 {name=l67 sig_type=std_logic lab=vss}
T {93 kohm, about 0.64 V, close to the first stage level} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=R2p
W=1
L=292
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 750 0 1 {name=l68 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1680 810 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l70 sig_type=std_logic lab=vss}
T {matched to R2m} 1740 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=M3a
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
C {lab_pin.sym} 2120 810 0 1 {name=l71 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2080 780 0 0 {name=l72 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 2120 750 0 1 {name=l73 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2120 780 0 1 {name=l74 sig_type=std_logic lab=t3}
T {3.3 uA a side, long for output resistance} 2160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=M3b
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
C {lab_pin.sym} 20 1070 0 1 {name=l75 sig_type=std_logic lab=o3}
C {lab_pin.sym} -20 1040 0 0 {name=l76 sig_type=std_logic lab=o2m}
C {lab_pin.sym} 20 1010 0 1 {name=l77 sig_type=std_logic lab=t3}
C {lab_pin.sym} 20 1040 0 1 {name=l78 sig_type=std_logic lab=t3}
T {matched to M3a} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=M4a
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
C {lab_pin.sym} 440 1010 0 1 {name=l79 sig_type=std_logic lab=d3}
C {lab_pin.sym} 400 1040 0 0 {name=l80 sig_type=std_logic lab=d3}
C {lab_pin.sym} 440 1070 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l82 sig_type=std_logic lab=vss}
T {mirror load, long for output resistance} 480 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M4b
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
C {lab_pin.sym} 860 1010 0 1 {name=l83 sig_type=std_logic lab=o3}
C {lab_pin.sym} 820 1040 0 0 {name=l84 sig_type=std_logic lab=d3}
C {lab_pin.sym} 860 1070 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l86 sig_type=std_logic lab=vss}
T {matched to M4a} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=M5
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
C {lab_pin.sym} 1280 1010 0 1 {name=l87 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1240 1040 0 0 {name=l88 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1280 1070 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l90 sig_type=std_logic lab=vss}
T {trips at 2.5 uA near the mirror's gate voltage} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M6n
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
C {lab_pin.sym} 1700 1010 0 1 {name=l91 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1660 1040 0 0 {name=l92 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1700 1070 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 1 {name=l94 sig_type=std_logic lab=vss}
T {output inverter} 1740 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=M6p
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
C {lab_pin.sym} 2120 1070 0 1 {name=l95 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2080 1040 0 0 {name=l96 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2120 1010 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {twice the nfet for balanced edges} 2160 1080 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cwstop
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1270 0 1 {name=l99 sig_type=std_logic lab=stop}
C {lab_pin.sym} 0 1330 0 1 {name=l100 sig_type=std_logic lab=vss}
T {wire estimate} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=C2m model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l101 sig_type=std_logic lab=o2m}
C {lab_pin.sym} 420 1330 0 1 {name=l102 sig_type=std_logic lab=o2p}
T {about 0.2 pF across o2 with C2p, the band-limiting pole near 4 MHz} 480 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1300 0 0 {name=C2p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l103 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 840 1330 0 1 {name=l104 sig_type=std_logic lab=o2m}
T {turned round against C2m so each output sees one bottom plate} 900 1340 0 0 0.2 0.2 {}
