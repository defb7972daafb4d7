v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 600 60 0 0 {name=p_col lab=col}
C {ipin.sym} -200 0 0 0 {name=p_cal_hi lab=cal_hi}
C {ipin.sym} 250 180 0 0 {name=p_cal_lo lab=cal_lo}
C {iopin.sym} 250 -140 0 1 {name=p_vcal_hi lab=vcal_hi}
C {iopin.sym} 250 250 0 1 {name=p_vcal_lo lab=vcal_lo}
C {iopin.sym} -200 -200 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p_vss lab=vss}
N -200 -200 400 -200 {lab=vdd}
N -200 300 400 300 {lab=vss}
T {gate driver inverter} -180 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mip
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Min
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
N -200 0 -60 0 {lab=cal_hi}
N -60 -60 -60 0 {lab=cal_hi}
N -60 0 -60 60 {lab=cal_hi}
N -60 -60 -20 -60 {lab=cal_hi}
N -60 60 -20 60 {lab=cal_hi}
N 20 -90 20 -200 {lab=vdd}
N 20 -60 60 -60 {lab=vdd}
N 60 -60 60 -200 {lab=vdd}
N 20 90 20 300 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 300 {lab=vss}
N 20 -30 20 0 {lab=cal_hi_n}
N 20 0 20 30 {lab=cal_hi_n}
N 20 0 300 0 {lab=cal_hi_n}
C {lab_wire.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=cal_hi_n}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=Mhi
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
N 300 0 300 -60 {lab=cal_hi_n}
N 300 -60 320 -60 {lab=cal_hi_n}
N 360 -90 360 -140 {lab=vcal_hi}
N 360 -140 250 -140 {lab=vcal_hi}
N 360 -60 400 -60 {lab=vdd}
N 400 -60 400 -200 {lab=vdd}
T {passes 1.2 V, under 9 kohm from 1.1 to 1.3 V at slow_cold} 420 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 180 0 0 {name=Mlo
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
N 250 180 320 180 {lab=cal_lo}
N 360 -30 360 60 {lab=col}
N 360 60 360 150 {lab=col}
N 360 60 600 60 {lab=col}
N 360 210 360 250 {lab=vcal_lo}
N 360 250 250 250 {lab=vcal_lo}
N 360 180 400 180 {lab=vss}
N 400 180 400 300 {lab=vss}
T {passes 0.6 V, under 3 kohm from 0.5 to 0.7 V at slow_cold} 420 200 0 0 0.2 0.2 {}
