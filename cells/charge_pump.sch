v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=start}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcp}
C {opin.sym} -400 240 0 0 {name=p7 lab=vcn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0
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
C {lab_pin.sym} 20 30 0 1 {name=l_MB0_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l_MB0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l_MB0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MB0_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MB1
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
C {lab_pin.sym} 440 30 0 1 {name=l_MB1_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 0 0 0 {name=l_MB1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 -30 0 1 {name=l_MB1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l_MB1_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MB2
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
C {lab_pin.sym} 860 30 0 1 {name=l_MB2_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 0 0 0 {name=l_MB2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 -30 0 1 {name=l_MB2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l_MB2_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MB3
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
C {lab_pin.sym} 1280 30 0 1 {name=l_MB3_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 0 0 0 {name=l_MB3_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -30 0 1 {name=l_MB3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l_MB3_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MB4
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
C {lab_pin.sym} 1700 30 0 1 {name=l_MB4_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1660 0 0 0 {name=l_MB4_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 -30 0 1 {name=l_MB4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l_MB4_B sig_type=std_logic lab=vdd}
T {ibias unit, 2.5 uA} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MB5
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
C {lab_pin.sym} 2120 30 0 1 {name=l_MB5_D sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2080 0 0 0 {name=l_MB5_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 -30 0 1 {name=l_MB5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l_MB5_B sig_type=std_logic lab=vdd}
T {ibias unit for the n cascode bias} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN0
W=8
L=4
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
C {lab_pin.sym} 20 230 0 1 {name=l_MN0_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 260 0 0 {name=l_MN0_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 290 0 1 {name=l_MN0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l_MN0_B sig_type=std_logic lab=vss}
T {pump reference diode, 12.5 uA} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MN1
W=8
L=4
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
C {lab_pin.sym} 440 230 0 1 {name=l_MN1_D sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 400 260 0 0 {name=l_MN1_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 290 0 1 {name=l_MN1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l_MN1_B sig_type=std_logic lab=vss}
T {up tail, large for matching against the dn tail} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MN2
W=8
L=4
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
C {lab_pin.sym} 860 230 0 1 {name=l_MN2_D sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 820 260 0 0 {name=l_MN2_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 290 0 1 {name=l_MN2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l_MN2_B sig_type=std_logic lab=vss}
T {dn tail, large for matching against the up tail} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MS1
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
C {lab_pin.sym} 1280 230 0 1 {name=l_MS1_D sig_type=std_logic lab=steer_up_n}
C {lab_pin.sym} 1240 260 0 0 {name=l_MS1_G sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 290 0 1 {name=l_MS1_S sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 1280 260 0 1 {name=l_MS1_B sig_type=std_logic lab=vss}
T {steering switch, up tail to vcn} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MS2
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
C {lab_pin.sym} 1700 230 0 1 {name=l_MS2_D sig_type=std_logic lab=steer_up_p}
C {lab_pin.sym} 1660 260 0 0 {name=l_MS2_G sig_type=std_logic lab=upb}
C {lab_pin.sym} 1700 290 0 1 {name=l_MS2_S sig_type=std_logic lab=tail_up}
C {lab_pin.sym} 1700 260 0 1 {name=l_MS2_B sig_type=std_logic lab=vss}
T {steering switch, up tail to the dummy} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MS3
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
C {lab_pin.sym} 2120 230 0 1 {name=l_MS3_D sig_type=std_logic lab=steer_dn_p}
C {lab_pin.sym} 2080 260 0 0 {name=l_MS3_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 290 0 1 {name=l_MS3_S sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 2120 260 0 1 {name=l_MS3_B sig_type=std_logic lab=vss}
T {steering switch, dn tail to vcp} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS4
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
C {lab_pin.sym} 20 490 0 1 {name=l_MS4_D sig_type=std_logic lab=steer_dn_n}
C {lab_pin.sym} -20 520 0 0 {name=l_MS4_G sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 550 0 1 {name=l_MS4_S sig_type=std_logic lab=tail_dn}
C {lab_pin.sym} 20 520 0 1 {name=l_MS4_B sig_type=std_logic lab=vss}
T {steering switch, dn tail to the dummy} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MK1
W=8
L=1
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
C {lab_pin.sym} 440 490 0 1 {name=l_MK1_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 520 0 0 {name=l_MK1_G sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 440 550 0 1 {name=l_MK1_S sig_type=std_logic lab=steer_up_n}
C {lab_pin.sym} 440 520 0 1 {name=l_MK1_B sig_type=std_logic lab=vss}
T {cascode, keeps the steering tail at one level whichever output it serves} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MK2
W=8
L=1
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
C {lab_pin.sym} 860 490 0 1 {name=l_MK2_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 820 520 0 0 {name=l_MK2_G sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 860 550 0 1 {name=l_MK2_S sig_type=std_logic lab=steer_up_p}
C {lab_pin.sym} 860 520 0 1 {name=l_MK2_B sig_type=std_logic lab=vss}
T {dummy branch cascode, equal to MK1 so the tail stays put when idle} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MK3
W=8
L=1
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
C {lab_pin.sym} 1280 490 0 1 {name=l_MK3_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1240 520 0 0 {name=l_MK3_G sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1280 550 0 1 {name=l_MK3_S sig_type=std_logic lab=steer_dn_p}
C {lab_pin.sym} 1280 520 0 1 {name=l_MK3_B sig_type=std_logic lab=vss}
T {cascode, keeps the steering tail at one level whichever output it serves} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MK4
W=8
L=1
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
C {lab_pin.sym} 1700 490 0 1 {name=l_MK4_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1660 520 0 0 {name=l_MK4_G sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1700 550 0 1 {name=l_MK4_S sig_type=std_logic lab=steer_dn_n}
C {lab_pin.sym} 1700 520 0 1 {name=l_MK4_B sig_type=std_logic lab=vss}
T {dummy branch cascode, equal to MK3 so the tail stays put when idle} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MKB
W=0.42
L=7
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
C {lab_pin.sym} 2120 490 0 1 {name=l_MKB_D sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2080 520 0 0 {name=l_MKB_G sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2120 550 0 1 {name=l_MKB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l_MKB_B sig_type=std_logic lab=vss}
T {n cascode bias diode, narrow for a Vgs above the tail and switch drop} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MP1
W=16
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
C {lab_pin.sym} 20 810 0 1 {name=l_MP1_D sig_type=std_logic lab=source_p}
C {lab_pin.sym} -20 780 0 0 {name=l_MP1_G sig_type=std_logic lab=cmfb_gate}
C {lab_pin.sym} 20 750 0 1 {name=l_MP1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l_MP1_B sig_type=std_logic lab=vdd}
T {up source, set by the common mode loop} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=MP2
W=16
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
C {lab_pin.sym} 440 810 0 1 {name=l_MP2_D sig_type=std_logic lab=source_n}
C {lab_pin.sym} 400 780 0 0 {name=l_MP2_G sig_type=std_logic lab=cmfb_gate}
C {lab_pin.sym} 440 750 0 1 {name=l_MP2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 780 0 1 {name=l_MP2_B sig_type=std_logic lab=vdd}
T {dn source, set by the common mode loop} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=MQ1
W=16
L=1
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
C {lab_pin.sym} 860 810 0 1 {name=l_MQ1_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 780 0 0 {name=l_MQ1_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 860 750 0 1 {name=l_MQ1_S sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 860 780 0 1 {name=l_MQ1_B sig_type=std_logic lab=vdd}
T {p cascode, output current independent of vcp} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 780 0 0 {name=MQ2
W=16
L=1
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
C {lab_pin.sym} 1280 810 0 1 {name=l_MQ2_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1240 780 0 0 {name=l_MQ2_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1280 750 0 1 {name=l_MQ2_S sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 1280 780 0 1 {name=l_MQ2_B sig_type=std_logic lab=vdd}
T {p cascode, output current independent of vcn} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 780 0 0 {name=MQB
W=0.6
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
C {lab_pin.sym} 1700 810 0 1 {name=l_MQB_D sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1660 780 0 0 {name=l_MQB_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1700 750 0 1 {name=l_MQB_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 780 0 1 {name=l_MQB_B sig_type=std_logic lab=vdd}
T {p cascode bias diode, narrow for a Vsg above the source drop} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MNB
W=1.6
L=4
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
C {lab_pin.sym} 2120 750 0 1 {name=l_MNB_D sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2080 780 0 0 {name=l_MNB_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 810 0 1 {name=l_MNB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l_MNB_B sig_type=std_logic lab=vss}
T {sinks 2.5 uA from the p cascode bias} 2140 720 0 0 0.2 0.2 {}
C {ammeter.sym} 0 1040 0 0 {name=Vcmfb savecurrent=false spice_ignore=0}
C {lab_pin.sym} 0 1010 0 0 {name=l_Vcmfb_p sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 1070 0 0 {name=l_Vcmfb_m sig_type=std_logic lab=cmfb_gate}
T {common mode loop probe, a short in layout} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MC1
W=3.2
L=4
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
C {lab_pin.sym} 440 1010 0 1 {name=l_MC1_D sig_type=std_logic lab=tail_cm1}
C {lab_pin.sym} 400 1040 0 0 {name=l_MC1_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 1070 0 1 {name=l_MC1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l_MC1_B sig_type=std_logic lab=vss}
T {common mode pair tail, 5 uA} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MC2
W=3.2
L=4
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
C {lab_pin.sym} 860 1010 0 1 {name=l_MC2_D sig_type=std_logic lab=tail_cm2}
C {lab_pin.sym} 820 1040 0 0 {name=l_MC2_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 1070 0 1 {name=l_MC2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l_MC2_B sig_type=std_logic lab=vss}
T {common mode pair tail, 5 uA} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1040 0 0 {name=MC3
W=1
L=4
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
C {lab_pin.sym} 1280 1010 0 1 {name=l_MC3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1040 0 0 {name=l_MC3_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 1070 0 1 {name=l_MC3_S sig_type=std_logic lab=tail_cm1}
C {lab_pin.sym} 1280 1040 0 1 {name=l_MC3_B sig_type=std_logic lab=vss}
T {senses vcp against the reference} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1040 0 0 {name=MC4
W=1
L=4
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
C {lab_pin.sym} 1700 1010 0 1 {name=l_MC4_D sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1660 1040 0 0 {name=l_MC4_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 1700 1070 0 1 {name=l_MC4_S sig_type=std_logic lab=tail_cm1}
C {lab_pin.sym} 1700 1040 0 1 {name=l_MC4_B sig_type=std_logic lab=vss}
T {reference side} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1040 0 0 {name=MC5
W=1
L=4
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
C {lab_pin.sym} 2120 1010 0 1 {name=l_MC5_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1040 0 0 {name=l_MC5_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2120 1070 0 1 {name=l_MC5_S sig_type=std_logic lab=tail_cm2}
C {lab_pin.sym} 2120 1040 0 1 {name=l_MC5_B sig_type=std_logic lab=vss}
T {senses vcn against the reference} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MC6
W=1
L=4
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
C {lab_pin.sym} 20 1270 0 1 {name=l_MC6_D sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 1300 0 0 {name=l_MC6_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 1330 0 1 {name=l_MC6_S sig_type=std_logic lab=tail_cm2}
C {lab_pin.sym} 20 1300 0 1 {name=l_MC6_B sig_type=std_logic lab=vss}
T {reference side} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1300 0 0 {name=MC7
W=6.4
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
C {lab_pin.sym} 440 1330 0 1 {name=l_MC7_D sig_type=std_logic lab=diode_source}
C {lab_pin.sym} 400 1300 0 0 {name=l_MC7_G sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 440 1270 0 1 {name=l_MC7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1300 0 1 {name=l_MC7_B sig_type=std_logic lab=vdd}
T {common mode diode, 2.5 to 1 below the sources} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1300 0 0 {name=MC8
W=3.2
L=1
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
C {lab_pin.sym} 860 1330 0 1 {name=l_MC8_D sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 1300 0 0 {name=l_MC8_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 860 1270 0 1 {name=l_MC8_S sig_type=std_logic lab=diode_source}
C {lab_pin.sym} 860 1300 0 1 {name=l_MC8_B sig_type=std_logic lab=vdd}
T {cascode of the diode, matches the source drain level} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1300 0 0 {name=R1
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l_R1_P sig_type=std_logic lab=ladder1}
C {lab_pin.sym} 1260 1330 0 0 {name=l_R1_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1300 0 0 {name=l_R1_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1300 0 0 {name=R2
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l_R2_P sig_type=std_logic lab=ladder2}
C {lab_pin.sym} 1680 1330 0 0 {name=l_R2_M sig_type=std_logic lab=ladder1}
C {lab_pin.sym} 1660 1300 0 0 {name=l_R2_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1300 0 0 {name=R3
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l_R3_P sig_type=std_logic lab=ladder3}
C {lab_pin.sym} 2100 1330 0 0 {name=l_R3_M sig_type=std_logic lab=ladder2}
C {lab_pin.sym} 2080 1300 0 0 {name=l_R3_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R4
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_R4_P sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 0 1590 0 0 {name=l_R4_M sig_type=std_logic lab=ladder3}
C {lab_pin.sym} -20 1560 0 0 {name=l_R4_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1560 0 0 {name=R5
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 1530 0 0 {name=l_R5_P sig_type=std_logic lab=preset_mid}
C {lab_pin.sym} 420 1590 0 0 {name=l_R5_M sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 400 1560 0 0 {name=l_R5_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=R6
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 1530 0 0 {name=l_R6_P sig_type=std_logic lab=preset_p}
C {lab_pin.sym} 840 1590 0 0 {name=l_R6_M sig_type=std_logic lab=preset_mid}
C {lab_pin.sym} 820 1560 0 0 {name=l_R6_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 880 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1560 0 0 {name=R7
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l_R7_P sig_type=std_logic lab=ladder7}
C {lab_pin.sym} 1260 1590 0 0 {name=l_R7_M sig_type=std_logic lab=preset_p}
C {lab_pin.sym} 1240 1560 0 0 {name=l_R7_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 1300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1560 0 0 {name=R8
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 1530 0 0 {name=l_R8_P sig_type=std_logic lab=ladder8}
C {lab_pin.sym} 1680 1590 0 0 {name=l_R8_M sig_type=std_logic lab=ladder7}
C {lab_pin.sym} 1660 1560 0 0 {name=l_R8_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 1720 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1560 0 0 {name=R9
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 1530 0 0 {name=l_R9_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1590 0 0 {name=l_R9_M sig_type=std_logic lab=ladder8}
C {lab_pin.sym} 2080 1560 0 0 {name=l_R9_B sig_type=std_logic lab=vss}
T {equal units set the presets as fractions of vdd, 17 kohm so the filter settles before start} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=R10
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l_R10_P sig_type=std_logic lab=divider1}
C {lab_pin.sym} 0 1850 0 0 {name=l_R10_M sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l_R10_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1820 0 0 {name=R11
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 1790 0 0 {name=l_R11_P sig_type=std_logic lab=divider2}
C {lab_pin.sym} 420 1850 0 0 {name=l_R11_M sig_type=std_logic lab=divider1}
C {lab_pin.sym} 400 1820 0 0 {name=l_R11_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1820 0 0 {name=R12
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 1790 0 0 {name=l_R12_P sig_type=std_logic lab=divider3}
C {lab_pin.sym} 840 1850 0 0 {name=l_R12_M sig_type=std_logic lab=divider2}
C {lab_pin.sym} 820 1820 0 0 {name=l_R12_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1820 0 0 {name=R13
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1790 0 0 {name=l_R13_P sig_type=std_logic lab=divider4}
C {lab_pin.sym} 1260 1850 0 0 {name=l_R13_M sig_type=std_logic lab=divider3}
C {lab_pin.sym} 1240 1820 0 0 {name=l_R13_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 1300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1820 0 0 {name=R14
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 1790 0 0 {name=l_R14_P sig_type=std_logic lab=vref}
C {lab_pin.sym} 1680 1850 0 0 {name=l_R14_M sig_type=std_logic lab=divider4}
C {lab_pin.sym} 1660 1820 0 0 {name=l_R14_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 1720 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1820 0 0 {name=R15
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 1790 0 0 {name=l_R15_P sig_type=std_logic lab=divider6}
C {lab_pin.sym} 2100 1850 0 0 {name=l_R15_M sig_type=std_logic lab=vref}
C {lab_pin.sym} 2080 1820 0 0 {name=l_R15_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R16
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l_R16_P sig_type=std_logic lab=divider7}
C {lab_pin.sym} 0 2110 0 0 {name=l_R16_M sig_type=std_logic lab=divider6}
C {lab_pin.sym} -20 2080 0 0 {name=l_R16_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2080 0 0 {name=R17
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 2050 0 0 {name=l_R17_P sig_type=std_logic lab=divider8}
C {lab_pin.sym} 420 2110 0 0 {name=l_R17_M sig_type=std_logic lab=divider7}
C {lab_pin.sym} 400 2080 0 0 {name=l_R17_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2080 0 0 {name=R18
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 2050 0 0 {name=l_R18_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 2110 0 0 {name=l_R18_M sig_type=std_logic lab=divider8}
C {lab_pin.sym} 820 2080 0 0 {name=l_R18_B sig_type=std_logic lab=vss}
T {own divider, so the held pump cannot drag vref down} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2080 0 0 {name=MH0p
W=0.84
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
C {lab_pin.sym} 1280 2110 0 1 {name=l_MH0p_D sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1240 2080 0 0 {name=l_MH0p_G sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 2050 0 1 {name=l_MH0p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2080 0 1 {name=l_MH0p_B sig_type=std_logic lab=vdd}
T {hold control} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=MH0n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 2050 0 1 {name=l_MH0n_D sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1660 2080 0 0 {name=l_MH0n_G sig_type=std_logic lab=start}
C {lab_pin.sym} 1700 2110 0 1 {name=l_MH0n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l_MH0n_B sig_type=std_logic lab=vss}
T {hold control} 1720 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2080 0 0 {name=MH1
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
C {lab_pin.sym} 2120 2050 0 1 {name=l_MH1_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 2080 0 0 {name=l_MH1_G sig_type=std_logic lab=start_n}
C {lab_pin.sym} 2120 2110 0 1 {name=l_MH1_S sig_type=std_logic lab=preset_p}
C {lab_pin.sym} 2120 2080 0 1 {name=l_MH1_B sig_type=std_logic lab=vss}
T {holds vcp at the fast end before start} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MH2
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
C {lab_pin.sym} 20 2370 0 1 {name=l_MH2_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 2340 0 0 {name=l_MH2_G sig_type=std_logic lab=start}
C {lab_pin.sym} 20 2310 0 1 {name=l_MH2_S sig_type=std_logic lab=preset_p}
C {lab_pin.sym} 20 2340 0 1 {name=l_MH2_B sig_type=std_logic lab=vdd}
T {holds vcp at the fast end before start} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2340 0 0 {name=MH3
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
C {lab_pin.sym} 440 2310 0 1 {name=l_MH3_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 2340 0 0 {name=l_MH3_G sig_type=std_logic lab=start_n}
C {lab_pin.sym} 440 2370 0 1 {name=l_MH3_S sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 440 2340 0 1 {name=l_MH3_B sig_type=std_logic lab=vss}
T {holds vcn at the fast end before start} 460 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2340 0 0 {name=MH4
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
C {lab_pin.sym} 860 2370 0 1 {name=l_MH4_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 2340 0 0 {name=l_MH4_G sig_type=std_logic lab=start}
C {lab_pin.sym} 860 2310 0 1 {name=l_MH4_S sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 860 2340 0 1 {name=l_MH4_B sig_type=std_logic lab=vdd}
T {holds vcn at the fast end before start} 880 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2340 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l_C1_c0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1260 2370 0 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {loop filter, sets the gain per cycle} 1300 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2340 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2310 0 0 {name=l_C2_c0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1680 2370 0 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {loop filter, sets the gain per cycle} 1720 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MSP1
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
C {lab_pin.sym} 2120 2370 0 1 {name=l_MSP1_D sig_type=std_logic lab=pass_p}
C {lab_pin.sym} 2080 2340 0 0 {name=l_MSP1_G sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 2310 0 1 {name=l_MSP1_S sig_type=std_logic lab=source_p}
C {lab_pin.sym} 2120 2340 0 1 {name=l_MSP1_B sig_type=std_logic lab=vdd}
T {up switch, up source to vcp; W as the n switches, few mV at 12.5 uA} 2140 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MSP2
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
C {lab_pin.sym} 20 2630 0 1 {name=l_MSP2_D sig_type=std_logic lab=park_p}
C {lab_pin.sym} -20 2600 0 0 {name=l_MSP2_G sig_type=std_logic lab=up}
C {lab_pin.sym} 20 2570 0 1 {name=l_MSP2_S sig_type=std_logic lab=source_p}
C {lab_pin.sym} 20 2600 0 1 {name=l_MSP2_B sig_type=std_logic lab=vdd}
T {up switch, up source to the dummy} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2600 0 0 {name=MSP3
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
C {lab_pin.sym} 440 2630 0 1 {name=l_MSP3_D sig_type=std_logic lab=pass_n}
C {lab_pin.sym} 400 2600 0 0 {name=l_MSP3_G sig_type=std_logic lab=dnb}
C {lab_pin.sym} 440 2570 0 1 {name=l_MSP3_S sig_type=std_logic lab=source_n}
C {lab_pin.sym} 440 2600 0 1 {name=l_MSP3_B sig_type=std_logic lab=vdd}
T {dn switch, dn source to vcn} 460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2600 0 0 {name=MSP4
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
C {lab_pin.sym} 860 2630 0 1 {name=l_MSP4_D sig_type=std_logic lab=park_n}
C {lab_pin.sym} 820 2600 0 0 {name=l_MSP4_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 2570 0 1 {name=l_MSP4_S sig_type=std_logic lab=source_n}
C {lab_pin.sym} 860 2600 0 1 {name=l_MSP4_B sig_type=std_logic lab=vdd}
T {dn switch, dn source to the dummy} 880 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2600 0 0 {name=MQ3
W=16
L=1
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
C {lab_pin.sym} 1280 2630 0 1 {name=l_MQ3_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1240 2600 0 0 {name=l_MQ3_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1280 2570 0 1 {name=l_MQ3_S sig_type=std_logic lab=park_p}
C {lab_pin.sym} 1280 2600 0 1 {name=l_MQ3_B sig_type=std_logic lab=vdd}
T {dummy branch cascode, equal to MQ1 so source_p stays put} 1300 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2600 0 0 {name=MQ4
W=16
L=1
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
C {lab_pin.sym} 1700 2630 0 1 {name=l_MQ4_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1660 2600 0 0 {name=l_MQ4_G sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1700 2570 0 1 {name=l_MQ4_S sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1700 2600 0 1 {name=l_MQ4_B sig_type=std_logic lab=vdd}
T {dummy branch cascode, equal to MQ2 so source_n stays put} 1720 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MA1
W=9.6
L=4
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
C {lab_pin.sym} 2120 2570 0 1 {name=l_MA1_D sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 2080 2600 0 0 {name=l_MA1_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2120 2630 0 1 {name=l_MA1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2600 0 1 {name=l_MA1_B sig_type=std_logic lab=vss}
T {dummy buffer tail, 15 uA, above the idle imbalance of the four sources (at 5 uA the buffer ran out at slow_cold and the dummy node fell to 0.25 V)} 2140 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MA2
W=6
L=1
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
C {lab_pin.sym} 20 2830 0 1 {name=l_MA2_D sig_type=std_logic lab=mirror_dummy}
C {lab_pin.sym} -20 2860 0 0 {name=l_MA2_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 2890 0 1 {name=l_MA2_S sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 20 2860 0 1 {name=l_MA2_B sig_type=std_logic lab=vss}
T {dummy buffer input, follows vref, W=6 for the 15 uA tail} 40 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=MA3
W=6
L=1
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
C {lab_pin.sym} 440 2830 0 1 {name=l_MA3_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 400 2860 0 0 {name=l_MA3_G sig_type=std_logic lab=dummy}
C {lab_pin.sym} 440 2890 0 1 {name=l_MA3_S sig_type=std_logic lab=tail_dummy}
C {lab_pin.sym} 440 2860 0 1 {name=l_MA3_B sig_type=std_logic lab=vss}
T {dummy buffer feedback input, unity gain, W=6 as MA2} 460 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2860 0 0 {name=MA4
W=6
L=1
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
C {lab_pin.sym} 860 2890 0 1 {name=l_MA4_D sig_type=std_logic lab=mirror_dummy}
C {lab_pin.sym} 820 2860 0 0 {name=l_MA4_G sig_type=std_logic lab=mirror_dummy}
C {lab_pin.sym} 860 2830 0 1 {name=l_MA4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2860 0 1 {name=l_MA4_B sig_type=std_logic lab=vdd}
T {dummy buffer mirror, W=6 for the 15 uA tail} 880 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=MA5
W=6
L=1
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
C {lab_pin.sym} 1280 2890 0 1 {name=l_MA5_D sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1240 2860 0 0 {name=l_MA5_G sig_type=std_logic lab=mirror_dummy}
C {lab_pin.sym} 1280 2830 0 1 {name=l_MA5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2860 0 1 {name=l_MA5_B sig_type=std_logic lab=vdd}
T {dummy buffer mirror, W=6 as MA4} 1300 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2860 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 0 {name=l_C3_c0 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1680 2890 0 0 {name=l_C3_c1 sig_type=std_logic lab=vss}
T {dominant pole of the dummy buffer, takes the switching steps} 1720 2800 0 0 0.2 0.2 {}
