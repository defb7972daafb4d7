v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_col lab=col}
C {ipin.sym} -300 30 0 0 {name=p_cal_hi lab=cal_hi}
C {ipin.sym} -300 60 0 0 {name=p_cal_lo lab=cal_lo}
C {iopin.sym} -300 90 0 0 {name=p_vcal_hi lab=vcal_hi}
C {iopin.sym} -300 120 0 0 {name=p_vcal_lo lab=vcal_lo}
C {iopin.sym} -300 150 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mip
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=cal_hi_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=cal_hi}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {gate driver inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Min
L=0.15
W=0.5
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
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=cal_hi_n}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=cal_hi}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate driver inverter} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=Mhi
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=col}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=cal_hi_n}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=vcal_hi}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {passes 1.2 V, under 9 kohm from 1.1 to 1.3 V at slow_cold} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=Mlo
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=col}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=cal_lo}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vcal_lo}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {passes 0.6 V, under 3 kohm from 0.5 to 0.7 V at slow_cold} 1320 40 0 0 0.2 0.2 {}
