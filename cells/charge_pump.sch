v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 280 0 0 {name=p1 lab=up}
C {ipin.sym} -700 320 0 0 {name=p2 lab=upb}
C {ipin.sym} -700 240 0 0 {name=p3 lab=dn}
C {ipin.sym} -700 200 0 0 {name=p4 lab=dnb}
C {ipin.sym} 3860 1560 0 0 {name=p5 lab=start}
C {opin.sym} 6000 840 0 0 {name=p6 lab=vcp}
C {opin.sym} 6000 880 0 0 {name=p7 lab=vcn}
C {ipin.sym} -700 540 0 0 {name=p8 lab=ibias}
C {iopin.sym} -800 0 0 1 {name=p9 lab=vdd}
C {iopin.sym} -800 1880 0 1 {name=p10 lab=vss}
N -800 0 5300 0 {lab=vdd}
N -800 1880 5900 1880 {lab=vss}
N -800 0 -800 370 {lab=vdd}
N -800 370 900 370 {lab=vdd}
N 2900 0 2900 540 {lab=vdd}
N 2900 540 2900 1000 {lab=vdd}
N 1640 540 2900 540 {lab=vdd}
N 2900 1000 5400 1000 {lab=vdd}
N 1640 1340 2880 1340 {lab=vss}
N 2880 1340 2880 1880 {lab=vss}
N 3180 780 5850 780 {lab=vss}
N 5850 780 5850 1880 {lab=vss}
T {bias} -700 -60 0 0 0.3 0.3 {}
T {pump} 1500 -60 0 0 0.3 0.3 {}
T {common mode loop} 2960 -60 0 0 0.3 0.3 {}
T {dummy follower} 4300 -60 0 0 0.3 0.3 {}
T {vref divider} 5200 -60 0 0 0.3 0.3 {}
T {hold and preset} 3860 945 0 0 0.3 0.3 {}
N -700 200 2640 200 {lab=dnb}
N -700 240 2260 240 {lab=dn}
N -700 280 1940 280 {lab=up}
N -700 320 1560 320 {lab=upb}
N 1100 280 1100 1680 {lab=up}
N 1160 320 1160 1640 {lab=upb}
N 1220 200 1220 1600 {lab=dnb}
N 1280 240 1280 1560 {lab=dn}
N 1280 1560 1560 1560 {lab=dn}
N 1220 1600 1940 1600 {lab=dnb}
N 1160 1640 2260 1640 {lab=upb}
N 1100 1680 2640 1680 {lab=up}
N -700 540 520 540 {lab=ibias}
N -440 600 280 600 {lab=nbias}
C {lab_wire.sym} -180 600 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 440 0 0 {name=MB0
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
N -440 410 -440 370 {lab=vdd}
N -440 440 -400 440 {lab=vdd}
N -400 440 -400 370 {lab=vdd}
N -480 440 -480 540 {lab=ibias}
N -440 470 -440 600 {lab=nbias}
T {ibias unit,
2.5 uA} -430 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 440 0 0 {name=MB1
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
N -260 410 -260 370 {lab=vdd}
N -260 440 -220 440 {lab=vdd}
N -220 440 -220 370 {lab=vdd}
N -300 440 -300 540 {lab=ibias}
N -260 470 -260 600 {lab=nbias}
T {ibias unit,
2.5 uA} -250 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 440 0 0 {name=MB2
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
N -80 410 -80 370 {lab=vdd}
N -80 440 -40 440 {lab=vdd}
N -40 440 -40 370 {lab=vdd}
N -120 440 -120 540 {lab=ibias}
N -80 470 -80 600 {lab=nbias}
T {ibias unit,
2.5 uA} -70 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 440 0 0 {name=MB3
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
N 100 410 100 370 {lab=vdd}
N 100 440 140 440 {lab=vdd}
N 140 440 140 370 {lab=vdd}
N 60 440 60 540 {lab=ibias}
N 100 470 100 600 {lab=nbias}
T {ibias unit,
2.5 uA} 110 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=MB4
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
N 280 410 280 370 {lab=vdd}
N 280 440 320 440 {lab=vdd}
N 320 440 320 370 {lab=vdd}
N 240 440 240 540 {lab=ibias}
N 280 470 280 600 {lab=nbias}
N 280 600 280 1720 {lab=nbias}
N 280 1720 280 1760 {lab=nbias}
T {ibias unit,
2.5 uA} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 440 0 0 {name=MB5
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
N 560 410 560 370 {lab=vdd}
N 560 440 600 440 {lab=vdd}
N 600 440 600 370 {lab=vdd}
N 520 440 520 540 {lab=ibias}
N 560 470 560 1160 {lab=vcasn}
N 560 1160 560 1740 {lab=vcasn}
N 560 1740 560 1760 {lab=vcasn}
N 560 1160 2560 1160 {lab=vcasn}
C {lab_wire.sym} 720 1160 0 0 {name=l2 sig_type=std_logic lab=vcasn}
T {ibias unit for the
n cascode bias} 570 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1790 0 0 {name=MN0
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
N 280 1820 280 1880 {lab=vss}
N 280 1790 320 1790 {lab=vss}
N 320 1790 320 1880 {lab=vss}
N 240 1790 240 1720 {lab=nbias}
N 240 1720 280 1720 {lab=nbias}
N 280 1720 820 1720 {lab=nbias}
N 820 1720 820 1790 {lab=nbias}
N 820 1720 1790 1720 {lab=nbias}
N 1790 1720 1790 1790 {lab=nbias}
T {pump reference diode,
12.5 uA} 290 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2430 1790 0 0 {name=MN1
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
N 2450 1760 2450 1520 {lab=tail_up}
N 2450 1820 2450 1880 {lab=vss}
N 2450 1790 2490 1790 {lab=vss}
N 2490 1790 2490 1880 {lab=vss}
T {up tail, large for matching
against the dn tail} 2500 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1770 1790 0 1 {name=MN2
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
N 1750 1760 1750 1520 {lab=tail_dn}
N 1750 1820 1750 1880 {lab=vss}
N 1750 1790 1710 1790 {lab=vss}
N 1710 1790 1710 1880 {lab=vss}
N 1790 1790 2410 1790 {lab=nbias}
T {dn tail, large for matching
against the up tail} 1800 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1440 0 1 {name=MS1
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
N 2640 1440 2640 1680 {lab=up}
N 2600 1440 2560 1440 {lab=vss}
N 2560 1440 2560 1340 {lab=vss}
N 2600 1470 2600 1520 {lab=tail_up}
N 2300 1520 2600 1520 {lab=tail_up}
C {lab_wire.sym} 2380 1520 0 0 {name=l3 sig_type=std_logic lab=tail_up}
T {steering switch,
up tail to vcn} 2650 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1440 0 0 {name=MS2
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
N 2260 1440 2260 1640 {lab=upb}
N 2300 1440 2340 1440 {lab=vss}
N 2340 1440 2340 1340 {lab=vss}
N 2300 1470 2300 1520 {lab=tail_up}
T {steering switch,
up tail to the dummy} 2350 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1440 0 0 {name=MS3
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
N 1560 1440 1560 1560 {lab=dn}
N 1600 1440 1640 1440 {lab=vss}
N 1640 1440 1640 1340 {lab=vss}
N 1600 1470 1600 1520 {lab=tail_dn}
N 1600 1520 1900 1520 {lab=tail_dn}
C {lab_wire.sym} 1680 1520 0 0 {name=l4 sig_type=std_logic lab=tail_dn}
T {steering switch,
dn tail to vcp} 1650 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1440 0 1 {name=MS4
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
N 1940 1440 1940 1600 {lab=dnb}
N 1900 1440 1860 1440 {lab=vss}
N 1860 1440 1860 1340 {lab=vss}
N 1900 1470 1900 1520 {lab=tail_dn}
T {steering switch,
dn tail to the dummy} 1950 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1240 0 0 {name=MK1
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
N 2560 1240 2560 1160 {lab=vcasn}
N 2600 1240 2640 1240 {lab=vss}
N 2640 1240 2640 1340 {lab=vss}
N 2600 1270 2600 1410 {lab=steer_up_n}
C {lab_wire.sym} 2600 1390 0 0 {name=l5 sig_type=std_logic lab=steer_up_n}
T {cascode, keeps the steering
tail at one level whichever
output it serves} 2650 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1240 0 0 {name=MK2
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
N 2260 1240 2260 1160 {lab=vcasn}
N 2300 1240 2340 1240 {lab=vss}
N 2340 1240 2340 1340 {lab=vss}
N 2300 1270 2300 1410 {lab=steer_up_p}
C {lab_wire.sym} 2300 1390 0 0 {name=l6 sig_type=std_logic lab=steer_up_p}
T {dummy branch cascode, equal
to MK1 so the tail stays
put when idle} 2350 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1240 0 0 {name=MK3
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
N 1560 1240 1560 1160 {lab=vcasn}
N 1600 1240 1640 1240 {lab=vss}
N 1640 1240 1640 1340 {lab=vss}
N 1600 1270 1600 1410 {lab=steer_dn_p}
C {lab_wire.sym} 1600 1390 0 0 {name=l7 sig_type=std_logic lab=steer_dn_p}
T {cascode, keeps the steering
tail at one level whichever
output it serves} 1650 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1240 0 0 {name=MK4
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
N 1860 1240 1860 1160 {lab=vcasn}
N 1900 1240 1940 1240 {lab=vss}
N 1940 1240 1940 1340 {lab=vss}
N 1900 1270 1900 1410 {lab=steer_dn_n}
C {lab_wire.sym} 1900 1390 0 0 {name=l8 sig_type=std_logic lab=steer_dn_n}
T {dummy branch cascode, equal
to MK3 so the tail stays
put when idle} 1950 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1790 0 0 {name=MKB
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
N 560 1820 560 1880 {lab=vss}
N 560 1790 600 1790 {lab=vss}
N 600 1790 600 1880 {lab=vss}
N 520 1790 520 1740 {lab=vcasn}
N 520 1740 560 1740 {lab=vcasn}
T {n cascode bias diode, narrow
for a Vgs above the tail
and switch drop} 570 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1770 80 0 1 {name=MP1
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
N 1750 50 1750 0 {lab=vdd}
N 1750 80 1710 80 {lab=vdd}
N 1710 80 1710 0 {lab=vdd}
N 1750 110 1750 370 {lab=source_p}
N 1790 80 2410 80 {lab=cmfb_gate}
N 2100 80 2100 150 {lab=cmfb_gate}
N 2100 150 2990 150 {lab=cmfb_gate}
C {lab_wire.sym} 2220 150 0 0 {name=l9 sig_type=std_logic lab=cmfb_gate}
T {up source, set by the
common mode loop} 1800 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2430 80 0 0 {name=MP2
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
N 2450 50 2450 0 {lab=vdd}
N 2450 80 2490 80 {lab=vdd}
N 2490 80 2490 0 {lab=vdd}
N 2450 110 2450 370 {lab=source_n}
T {dn source, set by the
common mode loop} 2500 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 640 0 0 {name=MQ1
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
N 1560 640 1560 720 {lab=vcasp}
N 1600 640 1640 640 {lab=vdd}
N 1640 640 1640 540 {lab=vdd}
N 1600 670 1600 840 {lab=vcp}
N 1600 840 1600 1210 {lab=vcp}
N 1600 840 6000 840 {lab=vcp}
T {p cascode, output current
independent of vcp} 1650 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 640 0 0 {name=MQ2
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
N 2560 640 2560 720 {lab=vcasp}
N 2600 640 2640 640 {lab=vdd}
N 2640 640 2640 540 {lab=vdd}
N 2600 670 2600 880 {lab=vcn}
N 2600 880 2600 1210 {lab=vcn}
N 2600 880 6000 880 {lab=vcn}
T {p cascode, output current
independent of vcn} 2650 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 440 0 0 {name=MQB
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
N 860 410 860 370 {lab=vdd}
N 860 440 900 440 {lab=vdd}
N 900 440 900 370 {lab=vdd}
N 820 440 820 500 {lab=vcasp}
N 820 500 860 500 {lab=vcasp}
N 860 470 860 500 {lab=vcasp}
N 860 500 860 720 {lab=vcasp}
N 860 720 860 1760 {lab=vcasp}
N 860 720 2560 720 {lab=vcasp}
N 2560 720 2940 720 {lab=vcasp}
N 2940 720 2940 220 {lab=vcasp}
N 2940 220 3540 220 {lab=vcasp}
C {lab_wire.sym} 1020 720 0 0 {name=l10 sig_type=std_logic lab=vcasp}
T {p cascode bias diode,
narrow for a Vsg above
the source drop} 870 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1790 0 0 {name=MNB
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
N 860 1820 860 1880 {lab=vss}
N 860 1790 900 1790 {lab=vss}
N 900 1790 900 1880 {lab=vss}
T {sinks 2.5 uA from the
p cascode bias} 870 1640 0 0 0.2 0.2 {}
C {ammeter.sym} 3020 150 1 0 {name=Vcmfb savecurrent=false spice_ignore=0}
N 3050 150 3520 150 {lab=cmfb}
C {lab_wire.sym} 3300 150 0 0 {name=l11 sig_type=std_logic lab=cmfb}
T {common mode loop probe,
a short in layout} 2960 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3260 600 0 0 {name=MC1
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
N 3280 570 3280 500 {lab=tail_cm1}
N 3280 630 3280 780 {lab=vss}
N 3280 600 3380 600 {lab=vss}
N 3240 600 3240 700 {lab=nbias}
C {lab_pin.sym} 3240 700 0 0 {name=l12 sig_type=std_logic lab=nbias}
T {common mode pair
tail, 5 uA} 3390 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 600 0 1 {name=MC2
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
N 3880 570 3880 500 {lab=tail_cm2}
N 3880 630 3880 780 {lab=vss}
N 3880 600 3780 600 {lab=vss}
N 3920 600 3920 700 {lab=nbias}
C {lab_pin.sym} 3920 700 0 1 {name=l13 sig_type=std_logic lab=nbias}
T {common mode pair
tail, 5 uA} 4070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 400 0 0 {name=MC3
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
N 3140 370 3140 0 {lab=vdd}
N 3100 840 3100 400 {lab=vcp}
N 3140 430 3140 500 {lab=tail_cm1}
N 3140 500 3420 500 {lab=tail_cm1}
N 3140 400 3180 400 {lab=vss}
N 3180 400 3180 780 {lab=vss}
C {lab_wire.sym} 3330 500 0 0 {name=l14 sig_type=std_logic lab=tail_cm1}
T {senses vcp against
the reference} 3190 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3440 400 0 1 {name=MC4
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
N 3420 370 3420 300 {lab=cmfb}
N 3420 430 3420 500 {lab=tail_cm1}
N 3420 400 3380 400 {lab=vss}
N 3380 400 3380 780 {lab=vss}
N 3460 400 3700 400 {lab=vref}
C {lab_wire.sym} 3600 400 0 0 {name=l15 sig_type=std_logic lab=vref}
T {reference side} 3430 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 400 0 1 {name=MC5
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
N 4020 370 4020 0 {lab=vdd}
N 4060 880 4060 400 {lab=vcn}
N 4020 430 4020 500 {lab=tail_cm2}
N 4020 400 3980 400 {lab=vss}
N 3980 400 3980 780 {lab=vss}
T {senses vcn against
the reference} 4080 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3720 400 0 0 {name=MC6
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
N 3740 370 3740 300 {lab=cmfb}
N 3740 430 3740 500 {lab=tail_cm2}
N 3740 500 4020 500 {lab=tail_cm2}
N 3740 400 3780 400 {lab=vss}
N 3780 400 3780 780 {lab=vss}
C {lab_wire.sym} 3840 500 0 0 {name=l16 sig_type=std_logic lab=tail_cm2}
T {reference side} 3790 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 80 0 0 {name=MC7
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
N 3580 50 3580 0 {lab=vdd}
N 3580 80 3620 80 {lab=vdd}
N 3620 80 3620 0 {lab=vdd}
N 3540 80 3520 80 {lab=cmfb}
N 3520 80 3520 150 {lab=cmfb}
N 3520 150 3520 300 {lab=cmfb}
N 3580 110 3580 190 {lab=diode_source}
C {lab_wire.sym} 3580 185 0 0 {name=l17 sig_type=std_logic lab=diode_source}
T {common mode diode, 2.5 to 1
below the sources} 3640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 220 0 0 {name=MC8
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
N 3580 220 3620 220 {lab=vdd}
N 3620 220 3620 80 {lab=vdd}
N 3580 250 3580 300 {lab=cmfb}
N 3420 300 3740 300 {lab=cmfb}
T {cascode of the diode, matches
the source drain level} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1780 0 1 {name=R1
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1810 5400 1880 {lab=vss}
N 5400 1720 5400 1750 {lab=ladder1}
N 5420 1780 5420 1880 {lab=vss}
C {lab_wire.sym} 5400 1735 0 0 {name=l18 sig_type=std_logic lab=ladder1}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1690 0 1 {name=R2
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1630 5400 1660 {lab=ladder2}
N 5420 1690 5420 1780 {lab=vss}
C {lab_wire.sym} 5400 1645 0 0 {name=l19 sig_type=std_logic lab=ladder2}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1600 0 1 {name=R3
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1540 5400 1570 {lab=ladder3}
N 5420 1600 5420 1690 {lab=vss}
C {lab_wire.sym} 5400 1555 0 0 {name=l20 sig_type=std_logic lab=ladder3}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1510 0 1 {name=R4
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1450 5400 1480 {lab=preset_n}
N 5420 1510 5420 1600 {lab=vss}
N 5400 1465 5020 1465 {lab=preset_n}
N 5020 1465 5020 1330 {lab=preset_n}
C {lab_wire.sym} 5260 1465 0 0 {name=l21 sig_type=std_logic lab=preset_n}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1420 0 1 {name=R5
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1360 5400 1390 {lab=preset_mid}
N 5420 1420 5420 1510 {lab=vss}
C {lab_wire.sym} 5400 1375 0 0 {name=l22 sig_type=std_logic lab=preset_mid}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1330 0 1 {name=R6
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1270 5400 1300 {lab=preset_p}
N 5420 1330 5420 1420 {lab=vss}
N 5400 1285 5360 1285 {lab=preset_p}
N 5360 1285 5360 1140 {lab=preset_p}
N 5360 1140 4800 1140 {lab=preset_p}
N 4800 1140 4800 1330 {lab=preset_p}
N 4800 1330 4700 1330 {lab=preset_p}
C {lab_wire.sym} 5120 1140 0 0 {name=l23 sig_type=std_logic lab=preset_p}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1240 0 1 {name=R7
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1180 5400 1210 {lab=ladder7}
N 5420 1240 5420 1330 {lab=vss}
C {lab_wire.sym} 5400 1195 0 0 {name=l24 sig_type=std_logic lab=ladder7}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1150 0 1 {name=R8
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1090 5400 1120 {lab=ladder8}
N 5420 1150 5420 1240 {lab=vss}
C {lab_wire.sym} 5400 1105 0 0 {name=l25 sig_type=std_logic lab=ladder8}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1060 0 1 {name=R9
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
N 5400 1000 5400 1030 {lab=vdd}
N 5420 1060 5420 1150 {lab=vss}
T {equal units set the presets
as fractions of vdd, 17 kohm so
the filter settles before start} 5440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 690 0 1 {name=R10
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 720 5300 780 {lab=vss}
N 5300 640 5300 660 {lab=divider1}
N 5320 690 5320 780 {lab=vss}
C {lab_wire.sym} 5300 650 0 0 {name=l26 sig_type=std_logic lab=divider1}
T {own divider, so the held pump cannot drag vref down} 5340 682 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 610 0 1 {name=R11
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 560 5300 580 {lab=divider2}
N 5320 610 5320 690 {lab=vss}
C {lab_wire.sym} 5300 570 0 0 {name=l27 sig_type=std_logic lab=divider2}
T {own divider, so the held pump cannot drag vref down} 5340 602 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 530 0 1 {name=R12
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 480 5300 500 {lab=divider3}
N 5320 530 5320 610 {lab=vss}
C {lab_wire.sym} 5300 490 0 0 {name=l28 sig_type=std_logic lab=divider3}
T {own divider, so the held pump cannot drag vref down} 5340 522 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 450 0 1 {name=R13
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 400 5300 420 {lab=divider4}
N 5320 450 5320 530 {lab=vss}
C {lab_wire.sym} 5300 410 0 0 {name=l29 sig_type=std_logic lab=divider4}
T {own divider, so the held pump cannot drag vref down} 5340 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 370 0 1 {name=R14
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 320 5300 340 {lab=vref}
N 5320 370 5320 450 {lab=vss}
N 5300 330 4960 330 {lab=vref}
N 4960 330 4960 400 {lab=vref}
N 4960 400 4900 400 {lab=vref}
C {lab_wire.sym} 5100 330 0 0 {name=l30 sig_type=std_logic lab=vref}
T {own divider, so the held pump cannot drag vref down} 5340 362 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 290 0 1 {name=R15
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 240 5300 260 {lab=divider6}
N 5320 290 5320 370 {lab=vss}
C {lab_wire.sym} 5300 250 0 0 {name=l31 sig_type=std_logic lab=divider6}
T {own divider, so the held pump cannot drag vref down} 5340 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 210 0 1 {name=R16
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 160 5300 180 {lab=divider7}
N 5320 210 5320 290 {lab=vss}
C {lab_wire.sym} 5300 170 0 0 {name=l32 sig_type=std_logic lab=divider7}
T {own divider, so the held pump cannot drag vref down} 5340 202 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 130 0 1 {name=R17
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 80 5300 100 {lab=divider8}
N 5320 130 5320 210 {lab=vss}
C {lab_wire.sym} 5300 90 0 0 {name=l33 sig_type=std_logic lab=divider8}
T {own divider, so the held pump cannot drag vref down} 5340 122 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 50 0 1 {name=R18
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
N 5300 0 5300 20 {lab=vdd}
N 5320 50 5320 130 {lab=vss}
T {own divider, so the held pump cannot drag vref down} 5340 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4020 1100 0 0 {name=MH0p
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
N 4040 1070 4040 1000 {lab=vdd}
N 4040 1100 4080 1100 {lab=vdd}
N 4080 1100 4080 1000 {lab=vdd}
N 4000 1100 4000 1560 {lab=start}
N 3860 1560 4000 1560 {lab=start}
N 4000 1560 4940 1560 {lab=start}
N 4040 1130 4040 1620 {lab=start_n}
N 4040 1620 5060 1620 {lab=start_n}
C {lab_wire.sym} 4380 1620 0 0 {name=l34 sig_type=std_logic lab=start_n}
T {hold control} 4090 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 1700 0 0 {name=MH0n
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
N 4000 1560 4000 1700 {lab=start}
N 4040 1620 4040 1670 {lab=start_n}
N 4040 1730 4040 1880 {lab=vss}
N 4040 1700 4080 1700 {lab=vss}
N 4080 1700 4080 1880 {lab=vss}
T {hold control} 4090 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1250 0 0 {name=MH1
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
N 4700 1220 4700 1180 {lab=vcp}
N 4700 1280 4700 1330 {lab=preset_p}
N 4660 1620 4660 1250 {lab=start_n}
N 4700 1250 4740 1250 {lab=vss}
N 4740 1250 4740 1880 {lab=vss}
T {holds vcp at the fast
end before start} 4760 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4520 1250 2 0 {name=MH2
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
N 4500 1220 4500 1180 {lab=vcp}
N 4500 1180 4700 1180 {lab=vcp}
N 4600 840 4600 1180 {lab=vcp}
N 4500 1280 4500 1330 {lab=preset_p}
N 4500 1330 4700 1330 {lab=preset_p}
N 4540 1560 4540 1250 {lab=start}
N 4500 1250 4460 1250 {lab=vdd}
N 4460 1250 4460 1000 {lab=vdd}
T {holds vcp at the fast
end before start} 4250 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 1250 0 0 {name=MH3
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
N 5100 1220 5100 1180 {lab=vcn}
N 5100 1280 5100 1330 {lab=preset_n}
N 5060 1620 5060 1250 {lab=start_n}
N 5100 1250 5140 1250 {lab=vss}
N 5140 1250 5140 1880 {lab=vss}
T {holds vcn at the fast
end before start} 5160 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 1250 2 0 {name=MH4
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
N 4900 1220 4900 1180 {lab=vcn}
N 4900 1180 5100 1180 {lab=vcn}
N 5000 880 5000 1180 {lab=vcn}
N 4900 1280 4900 1330 {lab=preset_n}
N 4900 1330 5100 1330 {lab=preset_n}
N 4940 1560 4940 1250 {lab=start}
N 4900 1250 4860 1250 {lab=vdd}
N 4860 1250 4860 1000 {lab=vdd}
T {holds vcn at the fast
end before start} 5160 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 810 2 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {loop filter, sets
the gain per cycle} 5760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 960 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 5900 880 5900 930 {lab=vcn}
N 5900 990 5900 1880 {lab=vss}
T {loop filter, sets
the gain per cycle} 5920 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 440 0 0 {name=MSP1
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
N 1600 410 1600 370 {lab=source_p}
N 1600 370 1900 370 {lab=source_p}
N 1560 440 1560 320 {lab=upb}
N 1600 440 1640 440 {lab=vdd}
N 1640 440 1640 540 {lab=vdd}
N 1600 470 1600 610 {lab=pass_p}
C {lab_wire.sym} 1680 370 0 0 {name=l35 sig_type=std_logic lab=source_p}
C {lab_wire.sym} 1600 590 0 0 {name=l36 sig_type=std_logic lab=pass_p}
T {up switch, up source to
vcp; W as the n switches,
few mV at 12.5 uA} 1650 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 440 0 1 {name=MSP2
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
N 1900 410 1900 370 {lab=source_p}
N 1940 440 1940 280 {lab=up}
N 1900 440 1860 440 {lab=vdd}
N 1860 440 1860 540 {lab=vdd}
N 1900 470 1900 610 {lab=park_p}
C {lab_wire.sym} 1900 590 0 0 {name=l37 sig_type=std_logic lab=park_p}
T {up switch, up source
to the dummy} 1950 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 440 0 1 {name=MSP3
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
N 2600 410 2600 370 {lab=source_n}
N 2300 370 2600 370 {lab=source_n}
N 2640 440 2640 200 {lab=dnb}
N 2600 440 2560 440 {lab=vdd}
N 2560 440 2560 540 {lab=vdd}
N 2600 470 2600 610 {lab=pass_n}
C {lab_wire.sym} 2380 370 0 0 {name=l38 sig_type=std_logic lab=source_n}
C {lab_wire.sym} 2600 590 0 0 {name=l39 sig_type=std_logic lab=pass_n}
T {dn switch, dn source
to vcn} 2650 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 440 0 0 {name=MSP4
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
N 2300 410 2300 370 {lab=source_n}
N 2260 440 2260 240 {lab=dn}
N 2300 440 2340 440 {lab=vdd}
N 2340 440 2340 540 {lab=vdd}
N 2300 470 2300 610 {lab=park_n}
C {lab_wire.sym} 2300 590 0 0 {name=l40 sig_type=std_logic lab=park_n}
T {dn switch, dn source
to the dummy} 2350 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 640 0 0 {name=MQ3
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
N 1860 640 1860 720 {lab=vcasp}
N 1900 640 1940 640 {lab=vdd}
N 1940 640 1940 540 {lab=vdd}
N 1900 670 1900 920 {lab=dummy}
N 1900 920 1900 1210 {lab=dummy}
N 1900 920 2300 920 {lab=dummy}
C {lab_wire.sym} 2100 920 0 0 {name=l41 sig_type=std_logic lab=dummy}
T {dummy branch cascode, equal
to MQ1 so source_p stays put} 1950 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 640 0 0 {name=MQ4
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
N 2260 640 2260 720 {lab=vcasp}
N 2300 640 2340 640 {lab=vdd}
N 2340 640 2340 540 {lab=vdd}
N 2300 670 2300 920 {lab=dummy}
N 2300 920 2300 1210 {lab=dummy}
N 2300 920 4300 920 {lab=dummy}
T {dummy branch cascode, equal
to MQ2 so source_n stays put} 2350 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=MA1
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
N 4620 570 4620 500 {lab=tail_dummy}
N 4620 630 4620 780 {lab=vss}
N 4620 600 4820 600 {lab=vss}
N 4580 600 4580 680 {lab=nbias}
C {lab_pin.sym} 4580 680 0 0 {name=l42 sig_type=std_logic lab=nbias}
T {dummy buffer tail, 15 uA,
above the idle imbalance
of the four sources (at 5 uA
the buffer ran out at
slow_cold and the dummy
node fell to 0.25 V)} 4630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 400 0 1 {name=MA2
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
N 4860 430 4860 500 {lab=tail_dummy}
N 4860 400 4820 400 {lab=vss}
N 4820 400 4820 780 {lab=vss}
T {dummy buffer input,
follows vref, W=6 for
the 15 uA tail} 4910 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 400 0 1 {name=MA3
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
N 4480 400 4480 340 {lab=dummy}
N 4480 340 4440 340 {lab=dummy}
N 4440 430 4440 500 {lab=tail_dummy}
N 4440 500 4860 500 {lab=tail_dummy}
N 4440 400 4400 400 {lab=vss}
N 4400 400 4400 780 {lab=vss}
C {lab_wire.sym} 4540 500 0 0 {name=l43 sig_type=std_logic lab=tail_dummy}
T {dummy buffer feedback
input, unity gain,
W=6 as MA2} 4490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 120 0 0 {name=MA4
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
N 4860 90 4860 0 {lab=vdd}
N 4860 120 4900 120 {lab=vdd}
N 4900 120 4900 0 {lab=vdd}
N 4820 120 4820 200 {lab=mirror_dummy}
N 4820 200 4860 200 {lab=mirror_dummy}
N 4860 150 4860 200 {lab=mirror_dummy}
N 4860 200 4860 370 {lab=mirror_dummy}
T {dummy buffer mirror, W=6
for the 15 uA tail} 4910 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 120 0 1 {name=MA5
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
N 4440 90 4440 0 {lab=vdd}
N 4440 120 4400 120 {lab=vdd}
N 4400 120 4400 0 {lab=vdd}
N 4480 120 4820 120 {lab=mirror_dummy}
N 4440 150 4440 260 {lab=dummy}
N 4440 260 4440 340 {lab=dummy}
N 4440 340 4440 370 {lab=dummy}
N 4300 920 4300 440 {lab=dummy}
N 4300 440 4300 260 {lab=dummy}
N 4300 260 4440 260 {lab=dummy}
C {lab_wire.sym} 4660 120 0 0 {name=l44 sig_type=std_logic lab=mirror_dummy}
T {dummy buffer mirror,
W=6 as MA4} 4490 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4360 500 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 4360 470 4360 440 {lab=dummy}
N 4360 440 4300 440 {lab=dummy}
N 4360 530 4360 780 {lab=vss}
T {dominant pole of the
dummy buffer, takes
the switching steps} 4150 540 0 0 0.2 0.2 {}
