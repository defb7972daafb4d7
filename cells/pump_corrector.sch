v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vcn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR1
W=4
L=5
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
C {lab_pin.sym} 20 -30 0 1 {name=l_MR1_D sig_type=std_logic lab=corrector_tail1}
C {lab_pin.sym} -20 0 0 0 {name=l_MR1_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l_MR1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MR1_B sig_type=std_logic lab=vss}
T {corrector pair tail, 4 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MR2
W=4
L=5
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
C {lab_pin.sym} 440 -30 0 1 {name=l_MR2_D sig_type=std_logic lab=corrector_tail2}
C {lab_pin.sym} 400 0 0 0 {name=l_MR2_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 30 0 1 {name=l_MR2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_MR2_B sig_type=std_logic lab=vss}
T {corrector pair tail, 4 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MR3
W=1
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
C {lab_pin.sym} 860 -30 0 1 {name=l_MR3_D sig_type=std_logic lab=corrector_sense}
C {lab_pin.sym} 820 0 0 0 {name=l_MR3_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 30 0 1 {name=l_MR3_S sig_type=std_logic lab=corrector_tail1}
C {lab_pin.sym} 860 0 0 1 {name=l_MR3_B sig_type=std_logic lab=vss}
T {corrector input, W=1 holds the loop near 8 uA/V a node for its margin} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=MR4
W=1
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
C {lab_pin.sym} 1280 -30 0 1 {name=l_MR4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l_MR4_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 30 0 1 {name=l_MR4_S sig_type=std_logic lab=corrector_tail1}
C {lab_pin.sym} 1280 0 0 1 {name=l_MR4_B sig_type=std_logic lab=vss}
T {corrector reference side} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MR5
W=1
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
C {lab_pin.sym} 1700 -30 0 1 {name=l_MR5_D sig_type=std_logic lab=corrector_sense}
C {lab_pin.sym} 1660 0 0 0 {name=l_MR5_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1700 30 0 1 {name=l_MR5_S sig_type=std_logic lab=corrector_tail2}
C {lab_pin.sym} 1700 0 0 1 {name=l_MR5_B sig_type=std_logic lab=vss}
T {corrector input, W=1 holds the loop near 8 uA/V a node for its margin} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MR6
W=1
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
C {lab_pin.sym} 2120 -30 0 1 {name=l_MR6_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l_MR6_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 2120 30 0 1 {name=l_MR6_S sig_type=std_logic lab=corrector_tail2}
C {lab_pin.sym} 2120 0 0 1 {name=l_MR6_B sig_type=std_logic lab=vss}
T {corrector reference side} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MR7
W=8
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
C {lab_pin.sym} 20 290 0 1 {name=l_MR7_D sig_type=std_logic lab=corrector_sense}
C {lab_pin.sym} -20 260 0 0 {name=l_MR7_G sig_type=std_logic lab=corrector_sense}
C {lab_pin.sym} 20 230 0 1 {name=l_MR7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_MR7_B sig_type=std_logic lab=vdd}
T {corrector fold diode, its error common to both outputs} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MR8
W=8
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
C {lab_pin.sym} 440 290 0 1 {name=l_MR8_D sig_type=std_logic lab=corrector}
C {lab_pin.sym} 400 260 0 0 {name=l_MR8_G sig_type=std_logic lab=corrector_sense}
C {lab_pin.sym} 440 230 0 1 {name=l_MR8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 260 0 1 {name=l_MR8_B sig_type=std_logic lab=vdd}
T {corrector fold, 1 to 1} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MR9
W=2
L=10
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
C {lab_pin.sym} 860 230 0 1 {name=l_MR9_D sig_type=std_logic lab=corrector}
C {lab_pin.sym} 820 260 0 0 {name=l_MR9_G sig_type=std_logic lab=corrector}
C {lab_pin.sym} 860 290 0 1 {name=l_MR9_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l_MR9_B sig_type=std_logic lab=vss}
T {corrector diode, 3.3 uA, short to keep the loop pole above 2 MHz} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MR10
W=2.4
L=20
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
C {lab_pin.sym} 1280 230 0 1 {name=l_MR10_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1240 260 0 0 {name=l_MR10_G sig_type=std_logic lab=corrector_gate}
C {lab_pin.sym} 1280 290 0 1 {name=l_MR10_S sig_type=std_logic lab=corrector_sink_p}
C {lab_pin.sym} 1280 260 0 1 {name=l_MR10_B sig_type=std_logic lab=vss}
T {corrector sink from vcp, 1 uA, two halves in series for L=40 and matching} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MR11
W=2.4
L=20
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
C {lab_pin.sym} 1700 230 0 1 {name=l_MR11_D sig_type=std_logic lab=corrector_sink_p}
C {lab_pin.sym} 1660 260 0 0 {name=l_MR11_G sig_type=std_logic lab=corrector_gate}
C {lab_pin.sym} 1700 290 0 1 {name=l_MR11_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l_MR11_B sig_type=std_logic lab=vss}
T {corrector sink from vcp, lower half} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MR12
W=2.4
L=20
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
C {lab_pin.sym} 2120 230 0 1 {name=l_MR12_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2080 260 0 0 {name=l_MR12_G sig_type=std_logic lab=corrector_gate}
C {lab_pin.sym} 2120 290 0 1 {name=l_MR12_S sig_type=std_logic lab=corrector_sink_n}
C {lab_pin.sym} 2120 260 0 1 {name=l_MR12_B sig_type=std_logic lab=vss}
T {corrector sink from vcn, 1 uA, two halves in series for L=40 and matching} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MR13
W=2.4
L=20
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
C {lab_pin.sym} 20 490 0 1 {name=l_MR13_D sig_type=std_logic lab=corrector_sink_n}
C {lab_pin.sym} -20 520 0 0 {name=l_MR13_G sig_type=std_logic lab=corrector_gate}
C {lab_pin.sym} 20 550 0 1 {name=l_MR13_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l_MR13_B sig_type=std_logic lab=vss}
T {corrector sink from vcn, lower half} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MR14
W=2.2
L=10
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
C {lab_pin.sym} 440 490 0 1 {name=l_MR14_D sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 400 520 0 0 {name=l_MR14_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 550 0 1 {name=l_MR14_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 1 {name=l_MR14_B sig_type=std_logic lab=vss}
T {fixed source bias, 1 uA} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MR15
W=4
L=10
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
C {lab_pin.sym} 860 550 0 1 {name=l_MR15_D sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 820 520 0 0 {name=l_MR15_G sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 860 490 0 1 {name=l_MR15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l_MR15_B sig_type=std_logic lab=vdd}
T {fixed source bias diode} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MR16
W=16
L=20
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
C {lab_pin.sym} 1280 550 0 1 {name=l_MR16_D sig_type=std_logic lab=corrector_source_p}
C {lab_pin.sym} 1240 520 0 0 {name=l_MR16_G sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 1280 490 0 1 {name=l_MR16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 1 {name=l_MR16_B sig_type=std_logic lab=vdd}
T {fixed source into vcp, 1 uA, two halves in series for L=40 and matching} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MR17
W=16
L=20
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
C {lab_pin.sym} 1700 550 0 1 {name=l_MR17_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1660 520 0 0 {name=l_MR17_G sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 1700 490 0 1 {name=l_MR17_S sig_type=std_logic lab=corrector_source_p}
C {lab_pin.sym} 1700 520 0 1 {name=l_MR17_B sig_type=std_logic lab=vdd}
T {fixed source into vcp, lower half} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MR18
W=16
L=20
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
C {lab_pin.sym} 2120 550 0 1 {name=l_MR18_D sig_type=std_logic lab=corrector_source_n}
C {lab_pin.sym} 2080 520 0 0 {name=l_MR18_G sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 2120 490 0 1 {name=l_MR18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 520 0 1 {name=l_MR18_B sig_type=std_logic lab=vdd}
T {fixed source into vcn, 1 uA, two halves in series for L=40 and matching} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MR19
W=16
L=20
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
C {lab_pin.sym} 20 810 0 1 {name=l_MR19_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 780 0 0 {name=l_MR19_G sig_type=std_logic lab=corrector_bias}
C {lab_pin.sym} 20 750 0 1 {name=l_MR19_S sig_type=std_logic lab=corrector_source_n}
C {lab_pin.sym} 20 780 0 1 {name=l_MR19_B sig_type=std_logic lab=vdd}
T {fixed source into vcn, lower half} 40 720 0 0 0.2 0.2 {}
C {ammeter.sym} 420 780 0 0 {name=Vcorrector savecurrent=false spice_ignore=0}
C {lab_pin.sym} 420 750 0 0 {name=l_Vcorrector_p sig_type=std_logic lab=corrector}
C {lab_pin.sym} 420 810 0 0 {name=l_Vcorrector_m sig_type=std_logic lab=corrector_gate}
T {corrector loop probe, a short in layout} 460 720 0 0 0.2 0.2 {}
