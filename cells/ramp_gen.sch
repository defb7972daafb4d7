v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 2020 -330 0 0 {name=p1 lab=trim0}
C {ipin.sym} 2460 -330 0 0 {name=p2 lab=trim1}
C {ipin.sym} 2900 -330 0 0 {name=p3 lab=trim2}
C {ipin.sym} 3340 -330 0 0 {name=p4 lab=trim3}
C {ipin.sym} 3780 -330 0 0 {name=p5 lab=trim4}
C {ipin.sym} 4220 -330 0 0 {name=p6 lab=trim5}
C {ipin.sym} 5380 230 0 0 {name=p7 lab=ramp_rst}
C {ipin.sym} 5060 -120 0 0 {name=p8 lab=ramp_run}
C {opin.sym} 6420 140 0 0 {name=p9 lab=ramp}
C {iopin.sym} 60 -560 0 1 {name=p10 lab=ibias}
C {iopin.sym} 0 -720 0 1 {name=p11 lab=vdd}
C {iopin.sym} 0 340 0 1 {name=p12 lab=vss}
N 0 -720 6260 -720 {lab=vdd}
N 0 340 6260 340 {lab=vss}
T {sensor diode and cascode bias} 100 -780 0 0 0.3 0.3 {}
T {feed and unit reference} 1200 -780 0 0 0.3 0.3 {}
T {base and trim bits} 1760 -780 0 0 0.3 0.3 {}
T {steering, cascode and ramp capacitor} 4780 -780 0 0 0.3 0.3 {}
N 60 -560 1200 -560 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -640 0 0 {name=Md1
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
T {sensor diode unit,
2.5 uA of the 10 uA} 190 -600 0 0 0.2 0.2 {}
N 180 -670 180 -720 {lab=vdd}
N 180 -640 220 -640 {lab=vdd}
N 220 -640 220 -720 {lab=vdd}
N 180 -610 180 -560 {lab=ibias}
N 140 -640 140 -560 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -640 0 0 {name=Md2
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
T {sensor diode unit,
2.5 uA of the 10 uA} 350 -600 0 0 0.2 0.2 {}
N 340 -670 340 -720 {lab=vdd}
N 340 -640 380 -640 {lab=vdd}
N 380 -640 380 -720 {lab=vdd}
N 340 -610 340 -560 {lab=ibias}
N 300 -640 300 -560 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -640 0 0 {name=Md3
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
T {sensor diode unit,
2.5 uA of the 10 uA} 510 -600 0 0 0.2 0.2 {}
N 500 -670 500 -720 {lab=vdd}
N 500 -640 540 -640 {lab=vdd}
N 540 -640 540 -720 {lab=vdd}
N 500 -610 500 -560 {lab=ibias}
N 460 -640 460 -560 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -640 0 0 {name=Md4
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
T {sensor diode unit,
2.5 uA of the 10 uA} 670 -600 0 0 0.2 0.2 {}
N 660 -670 660 -720 {lab=vdd}
N 660 -640 700 -640 {lab=vdd}
N 700 -640 700 -720 {lab=vdd}
N 660 -610 660 -560 {lab=ibias}
N 620 -640 620 -560 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -640 0 0 {name=Mcb1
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
T {2.5 uA for the
cascode bias} 850 -600 0 0 0.2 0.2 {}
N 840 -670 840 -720 {lab=vdd}
N 840 -640 880 -640 {lab=vdd}
N 880 -640 880 -720 {lab=vdd}
N 800 -640 800 -560 {lab=ibias}
N 840 -610 840 170 {lab=nb}
N 840 170 840 210 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 820 240 0 0 {name=Mcb2
W=2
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
T {long diode,
low mismatch} 890 280 0 0 0.2 0.2 {}
N 840 270 840 340 {lab=vss}
N 840 240 880 240 {lab=vss}
N 880 240 880 340 {lab=vss}
N 800 240 800 170 {lab=nb}
N 800 170 840 170 {lab=nb}
N 840 170 980 170 {lab=nb}
N 980 170 980 240 {lab=nb}
C {lab_wire.sym} 940 170 0 0 {name=l1 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=Mcb3
W=2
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
T {matched to Mcb2} 1070 280 0 0 0.2 0.2 {}
N 1020 270 1020 340 {lab=vss}
N 1020 240 1060 240 {lab=vss}
N 1060 240 1060 340 {lab=vss}
N 1020 210 1020 0 {lab=vcas}
N 1020 0 1020 -590 {lab=vcas}
N 1020 0 1060 0 {lab=vcas}
C {lab_pin.sym} 1060 0 0 1 {name=l2 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -640 0 0 {name=Mcb4
W=1
L=6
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
T {weak diode, leaves about
0.5 V across the units} 1030 -600 0 0 0.2 0.2 {}
N 1020 -670 1020 -720 {lab=vdd}
N 1020 -640 1060 -640 {lab=vdd}
N 1060 -640 1060 -720 {lab=vdd}
N 1020 -610 1020 -590 {lab=vcas}
N 980 -640 980 -590 {lab=vcas}
N 980 -590 1020 -590 {lab=vcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -640 0 0 {name=Mfeed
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
T {2.5 uA copy of the
sensor diode} 1250 -600 0 0 0.2 0.2 {}
N 1240 -670 1240 -720 {lab=vdd}
N 1240 -640 1280 -640 {lab=vdd}
N 1280 -640 1280 -720 {lab=vdd}
N 1200 -640 1200 -560 {lab=ibias}
N 1240 -610 1240 170 {lab=nf}
N 1240 170 1240 210 {lab=nf}
C {sky130_fd_pr/nfet_01v8.sym} 1220 240 0 0 {name=Mnf
W=4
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
T {long diode
for matching} 1290 280 0 0 0.2 0.2 {}
N 1240 270 1240 340 {lab=vss}
N 1240 240 1280 240 {lab=vss}
N 1280 240 1280 340 {lab=vss}
N 1200 240 1200 170 {lab=nf}
N 1200 170 1240 170 {lab=nf}
N 1240 170 1380 170 {lab=nf}
N 1380 170 1380 240 {lab=nf}
C {lab_wire.sym} 1340 170 0 0 {name=l3 sig_type=std_logic lab=nf}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=Mns
W=4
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
T {matched to Mnf, sinks
the feed from vg} 1470 280 0 0 0.2 0.2 {}
N 1420 270 1420 340 {lab=vss}
N 1420 240 1460 240 {lab=vss}
N 1460 240 1460 340 {lab=vss}
N 1420 210 1420 0 {lab=vg}
N 1420 0 1420 -490 {lab=vg}
N 1420 -490 4440 -490 {lab=vg}
C {lab_wire.sym} 1480 -490 0 0 {name=l4 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -640 0 0 {name=Mref
W=0.5
L=8
nf=1
mult=132
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {132 units take the feed, so
code 32 (160 units) gives
about 3 uA} 1590 -600 0 0 0.2 0.2 {}
N 1580 -670 1580 -720 {lab=vdd}
N 1580 -640 1620 -640 {lab=vdd}
N 1620 -640 1620 -720 {lab=vdd}
N 1540 -640 1540 -490 {lab=vg}
N 1580 -610 1580 -230 {lab=cr}
C {lab_wire.sym} 1580 -260 0 0 {name=l8 sig_type=std_logic lab=cr}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -200 0 0 {name=Mrrun
W=0.83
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
T {copy of Mrun at the
reference current} 1590 -160 0 0 0.2 0.2 {}
N 1540 -200 1500 -200 {lab=vss}
C {lab_pin.sym} 1500 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
N 1580 -200 1620 -200 {lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 1580 -170 1580 -90 {lab=xr}
C {lab_wire.sym} 1580 -115 0 0 {name=l11 sig_type=std_logic lab=xr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -60 0 0 {name=Mrcas
W=13.2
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
T {copy of Mcas at the reference
current; its drain is the gate
line, so the reference units
sit at the output units' drain
voltage} 1590 -20 0 0 0.2 0.2 {}
N 1540 -60 1500 -60 {lab=vcas}
C {lab_pin.sym} 1500 -60 0 0 {name=l12 sig_type=std_logic lab=vcas}
N 1580 -60 1620 -60 {lab=vdd}
C {lab_pin.sym} 1620 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1580 -30 1580 0 {lab=vg}
N 1580 0 1420 0 {lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -640 0 0 {name=Mbase
W=0.5
L=8
nf=1
mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {base, 128 units,
0.8 of code 32} 1830 -600 0 0 0.2 0.2 {}
N 1820 -670 1820 -720 {lab=vdd}
N 1820 -640 1860 -640 {lab=vdd}
N 1860 -640 1860 -720 {lab=vdd}
N 1780 -640 1780 -490 {lab=vg}
N 1820 -610 1820 -200 {lab=cs}
N 1820 -200 5340 -200 {lab=cs}
C {lab_wire.sym} 4660 -200 0 0 {name=l17 sig_type=std_logic lab=cs}
C {capa.sym} 1960 -110 0 0 {name=Cwcs
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {wire estimate, cs runs
along the unit array} 1970 -60 0 0 0.2 0.2 {}
N 1960 -140 1960 -200 {lab=cs}
N 1960 -80 1960 340 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -640 0 0 {name=Mu0
W=0.5
L=8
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
T {bit 0, 1 unit
unit W=0.5 L=8: about 19 nA in
moderate inversion, 4 % current
sigma; small gate area so vg
settles within 2.5 us of power-up} 2290 -600 0 0 0.2 0.2 {}
N 2280 -670 2280 -720 {lab=vdd}
N 2280 -640 2320 -640 {lab=vdd}
N 2320 -640 2320 -720 {lab=vdd}
N 2240 -640 2240 -490 {lab=vg}
N 2280 -610 2280 -370 {lab=tb0}
C {lab_wire.sym} 2280 -420 0 0 {name=l18 sig_type=std_logic lab=tb0}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -340 0 0 {name=Mts0
W=0.42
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
T {1 unit switch, the same drop
at every bit; L=0.5 keeps the
off leakage far below one unit} 2290 -300 0 0 0.2 0.2 {}
N 2280 -340 2320 -340 {lab=vdd}
C {lab_pin.sym} 2320 -340 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 2280 -310 2280 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=Mti0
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
model=pfet_01v8
spiceprefix=X
}
N 2120 -430 2120 -720 {lab=vdd}
N 2120 -400 2160 -400 {lab=vdd}
C {lab_pin.sym} 2160 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 2120 -370 2120 -340 {lab=trim_n0}
N 2120 -340 2120 -290 {lab=trim_n0}
N 2120 -340 2240 -340 {lab=trim_n0}
C {lab_wire.sym} 2200 -340 0 0 {name=l21 sig_type=std_logic lab=trim_n0}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=Mtn0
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
T {minimum inverter} 2130 -325 0 0 0.2 0.2 {}
N 2120 -230 2120 340 {lab=vss}
N 2120 -260 2160 -260 {lab=vss}
C {lab_pin.sym} 2160 -260 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2080 -400 2060 -400 {lab=trim0}
N 2060 -400 2060 -330 {lab=trim0}
N 2060 -330 2060 -260 {lab=trim0}
N 2060 -260 2080 -260 {lab=trim0}
N 2020 -330 2060 -330 {lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -640 0 0 {name=Mu1
W=0.5
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {bit 1, 2 units} 2730 -600 0 0 0.2 0.2 {}
N 2720 -670 2720 -720 {lab=vdd}
N 2720 -640 2760 -640 {lab=vdd}
N 2760 -640 2760 -720 {lab=vdd}
N 2680 -640 2680 -490 {lab=vg}
N 2720 -610 2720 -370 {lab=tb1}
C {lab_wire.sym} 2720 -420 0 0 {name=l23 sig_type=std_logic lab=tb1}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -340 0 0 {name=Mts1
W=0.42
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2 unit switches, the same
drop at every bit} 2730 -300 0 0 0.2 0.2 {}
N 2720 -340 2760 -340 {lab=vdd}
C {lab_pin.sym} 2760 -340 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 2720 -310 2720 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -400 0 0 {name=Mti1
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
model=pfet_01v8
spiceprefix=X
}
N 2560 -430 2560 -720 {lab=vdd}
N 2560 -400 2600 -400 {lab=vdd}
C {lab_pin.sym} 2600 -400 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 2560 -370 2560 -340 {lab=trim_n1}
N 2560 -340 2560 -290 {lab=trim_n1}
N 2560 -340 2680 -340 {lab=trim_n1}
C {lab_wire.sym} 2640 -340 0 0 {name=l26 sig_type=std_logic lab=trim_n1}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -260 0 0 {name=Mtn1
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
T {minimum inverter} 2570 -325 0 0 0.2 0.2 {}
N 2560 -230 2560 340 {lab=vss}
N 2560 -260 2600 -260 {lab=vss}
C {lab_pin.sym} 2600 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
N 2520 -400 2500 -400 {lab=trim1}
N 2500 -400 2500 -330 {lab=trim1}
N 2500 -330 2500 -260 {lab=trim1}
N 2500 -260 2520 -260 {lab=trim1}
N 2460 -330 2500 -330 {lab=trim1}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -640 0 0 {name=Mu2
W=0.5
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {bit 2, 4 units} 3170 -600 0 0 0.2 0.2 {}
N 3160 -670 3160 -720 {lab=vdd}
N 3160 -640 3200 -640 {lab=vdd}
N 3200 -640 3200 -720 {lab=vdd}
N 3120 -640 3120 -490 {lab=vg}
N 3160 -610 3160 -370 {lab=tb2}
C {lab_wire.sym} 3160 -420 0 0 {name=l28 sig_type=std_logic lab=tb2}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -340 0 0 {name=Mts2
W=0.42
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 unit switches, the same
drop at every bit} 3170 -300 0 0 0.2 0.2 {}
N 3160 -340 3200 -340 {lab=vdd}
C {lab_pin.sym} 3200 -340 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 3160 -310 3160 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -400 0 0 {name=Mti2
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
model=pfet_01v8
spiceprefix=X
}
N 3000 -430 3000 -720 {lab=vdd}
N 3000 -400 3040 -400 {lab=vdd}
C {lab_pin.sym} 3040 -400 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 3000 -370 3000 -340 {lab=trim_n2}
N 3000 -340 3000 -290 {lab=trim_n2}
N 3000 -340 3120 -340 {lab=trim_n2}
C {lab_wire.sym} 3080 -340 0 0 {name=l31 sig_type=std_logic lab=trim_n2}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -260 0 0 {name=Mtn2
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
T {minimum inverter} 3010 -325 0 0 0.2 0.2 {}
N 3000 -230 3000 340 {lab=vss}
N 3000 -260 3040 -260 {lab=vss}
C {lab_pin.sym} 3040 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
N 2960 -400 2940 -400 {lab=trim2}
N 2940 -400 2940 -330 {lab=trim2}
N 2940 -330 2940 -260 {lab=trim2}
N 2940 -260 2960 -260 {lab=trim2}
N 2900 -330 2940 -330 {lab=trim2}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -640 0 0 {name=Mu3
W=0.5
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {bit 3, 8 units} 3610 -600 0 0 0.2 0.2 {}
N 3600 -670 3600 -720 {lab=vdd}
N 3600 -640 3640 -640 {lab=vdd}
N 3640 -640 3640 -720 {lab=vdd}
N 3560 -640 3560 -490 {lab=vg}
N 3600 -610 3600 -370 {lab=tb3}
C {lab_wire.sym} 3600 -420 0 0 {name=l33 sig_type=std_logic lab=tb3}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -340 0 0 {name=Mts3
W=0.42
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {8 unit switches, the same
drop at every bit} 3610 -300 0 0 0.2 0.2 {}
N 3600 -340 3640 -340 {lab=vdd}
C {lab_pin.sym} 3640 -340 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 3600 -310 3600 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -400 0 0 {name=Mti3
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
model=pfet_01v8
spiceprefix=X
}
N 3440 -430 3440 -720 {lab=vdd}
N 3440 -400 3480 -400 {lab=vdd}
C {lab_pin.sym} 3480 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 3440 -370 3440 -340 {lab=trim_n3}
N 3440 -340 3440 -290 {lab=trim_n3}
N 3440 -340 3560 -340 {lab=trim_n3}
C {lab_wire.sym} 3520 -340 0 0 {name=l36 sig_type=std_logic lab=trim_n3}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -260 0 0 {name=Mtn3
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
T {minimum inverter} 3450 -325 0 0 0.2 0.2 {}
N 3440 -230 3440 340 {lab=vss}
N 3440 -260 3480 -260 {lab=vss}
C {lab_pin.sym} 3480 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
N 3400 -400 3380 -400 {lab=trim3}
N 3380 -400 3380 -330 {lab=trim3}
N 3380 -330 3380 -260 {lab=trim3}
N 3380 -260 3400 -260 {lab=trim3}
N 3340 -330 3380 -330 {lab=trim3}
C {sky130_fd_pr/pfet_01v8.sym} 4020 -640 0 0 {name=Mu4
W=0.5
L=8
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {bit 4, 16 units} 4050 -600 0 0 0.2 0.2 {}
N 4040 -670 4040 -720 {lab=vdd}
N 4040 -640 4080 -640 {lab=vdd}
N 4080 -640 4080 -720 {lab=vdd}
N 4000 -640 4000 -490 {lab=vg}
N 4040 -610 4040 -370 {lab=tb4}
C {lab_wire.sym} 4040 -420 0 0 {name=l38 sig_type=std_logic lab=tb4}
C {sky130_fd_pr/pfet_01v8.sym} 4020 -340 0 0 {name=Mts4
W=0.42
L=0.5
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {16 unit switches, the same
drop at every bit} 4050 -300 0 0 0.2 0.2 {}
N 4040 -340 4080 -340 {lab=vdd}
C {lab_pin.sym} 4080 -340 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 4040 -310 4040 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 3860 -400 0 0 {name=Mti4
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
model=pfet_01v8
spiceprefix=X
}
N 3880 -430 3880 -720 {lab=vdd}
N 3880 -400 3920 -400 {lab=vdd}
C {lab_pin.sym} 3920 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 3880 -370 3880 -340 {lab=trim_n4}
N 3880 -340 3880 -290 {lab=trim_n4}
N 3880 -340 4000 -340 {lab=trim_n4}
C {lab_wire.sym} 3960 -340 0 0 {name=l41 sig_type=std_logic lab=trim_n4}
C {sky130_fd_pr/nfet_01v8.sym} 3860 -260 0 0 {name=Mtn4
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
T {minimum inverter} 3890 -325 0 0 0.2 0.2 {}
N 3880 -230 3880 340 {lab=vss}
N 3880 -260 3920 -260 {lab=vss}
C {lab_pin.sym} 3920 -260 0 1 {name=l42 sig_type=std_logic lab=vss}
N 3840 -400 3820 -400 {lab=trim4}
N 3820 -400 3820 -330 {lab=trim4}
N 3820 -330 3820 -260 {lab=trim4}
N 3820 -260 3840 -260 {lab=trim4}
N 3780 -330 3820 -330 {lab=trim4}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -640 0 0 {name=Mu5
W=0.5
L=8
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {bit 5, 32 units} 4490 -600 0 0 0.2 0.2 {}
N 4480 -670 4480 -720 {lab=vdd}
N 4480 -640 4520 -640 {lab=vdd}
N 4520 -640 4520 -720 {lab=vdd}
N 4440 -640 4440 -490 {lab=vg}
N 4480 -610 4480 -370 {lab=tb5}
C {lab_wire.sym} 4480 -420 0 0 {name=l43 sig_type=std_logic lab=tb5}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -340 0 0 {name=Mts5
W=0.42
L=0.5
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {32 unit switches, the same
drop at every bit} 4490 -300 0 0 0.2 0.2 {}
N 4480 -340 4520 -340 {lab=vdd}
C {lab_pin.sym} 4520 -340 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 4480 -310 4480 -200 {lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -400 0 0 {name=Mti5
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
model=pfet_01v8
spiceprefix=X
}
N 4320 -430 4320 -720 {lab=vdd}
N 4320 -400 4360 -400 {lab=vdd}
C {lab_pin.sym} 4360 -400 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 4320 -370 4320 -340 {lab=trim_n5}
N 4320 -340 4320 -290 {lab=trim_n5}
N 4320 -340 4440 -340 {lab=trim_n5}
C {lab_wire.sym} 4400 -340 0 0 {name=l46 sig_type=std_logic lab=trim_n5}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -260 0 0 {name=Mtn5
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
T {minimum inverter} 4330 -325 0 0 0.2 0.2 {}
N 4320 -230 4320 340 {lab=vss}
N 4320 -260 4360 -260 {lab=vss}
C {lab_pin.sym} 4360 -260 0 1 {name=l47 sig_type=std_logic lab=vss}
N 4280 -400 4260 -400 {lab=trim5}
N 4260 -400 4260 -330 {lab=trim5}
N 4260 -330 4260 -260 {lab=trim5}
N 4260 -260 4280 -260 {lab=trim5}
N 4220 -330 4260 -330 {lab=trim5}
C {sky130_fd_pr/pfet_01v8.sym} 4840 -90 0 0 {name=Mdmp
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
T {matched to Mrun} 4870 -50 0 0 0.2 0.2 {}
N 4860 -120 4860 -200 {lab=cs}
N 4820 -90 4780 -90 {lab=ramp_run}
C {lab_pin.sym} 4780 -90 0 0 {name=l48 sig_type=std_logic lab=ramp_run}
N 4860 -90 4900 -90 {lab=vdd}
C {lab_pin.sym} 4900 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 4860 -60 4860 10 {lab=xd}
C {lab_wire.sym} 4860 -20 0 0 {name=l50 sig_type=std_logic lab=xd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4840 40 0 0 {name=Mcasd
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
T {copy of Mcas holds cs at
its running level while
the current is dumped} 4870 90 0 0 0.2 0.2 {}
N 4820 40 4780 40 {lab=vcas}
C {lab_pin.sym} 4780 40 0 0 {name=l51 sig_type=std_logic lab=vcas}
N 4860 40 4900 40 {lab=vdd}
C {lab_pin.sym} 4900 40 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 4860 70 4860 340 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5140 -160 0 0 {name=Mri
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
N 5160 -190 5160 -720 {lab=vdd}
N 5160 -160 5200 -160 {lab=vdd}
C {lab_pin.sym} 5200 -160 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 5160 -130 5160 -90 {lab=run_n}
N 5160 -90 5160 -50 {lab=run_n}
N 5160 -90 5300 -90 {lab=run_n}
C {lab_wire.sym} 5280 -90 0 0 {name=l54 sig_type=std_logic lab=run_n}
C {sky130_fd_pr/nfet_01v8.sym} 5140 -20 0 0 {name=Mrn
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
T {steering inverter} 5170 -125 0 0 0.2 0.2 {}
N 5160 10 5160 340 {lab=vss}
N 5160 -20 5200 -20 {lab=vss}
C {lab_pin.sym} 5200 -20 0 1 {name=l55 sig_type=std_logic lab=vss}
N 5120 -160 5100 -160 {lab=ramp_run}
N 5100 -160 5100 -120 {lab=ramp_run}
N 5100 -120 5100 -20 {lab=ramp_run}
N 5100 -20 5120 -20 {lab=ramp_run}
N 5060 -120 5100 -120 {lab=ramp_run}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -90 0 0 {name=Mrun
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
T {steering switch ahead of
the cascode, so only the
cascode drain sits on
the ramp} 5350 -50 0 0 0.2 0.2 {}
N 5340 -120 5340 -200 {lab=cs}
N 5340 -90 5380 -90 {lab=vdd}
C {lab_pin.sym} 5380 -90 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 5340 -60 5340 10 {lab=xc}
C {lab_wire.sym} 5340 -20 0 0 {name=l57 sig_type=std_logic lab=xc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5320 40 0 0 {name=Mcas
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
T {long cascode for output
resistance, wide for a low
saturation voltage} 5350 80 0 0 0.2 0.2 {}
N 5300 40 5260 40 {lab=vcas}
C {lab_pin.sym} 5260 40 0 0 {name=l58 sig_type=std_logic lab=vcas}
N 5340 40 5380 40 {lab=vdd}
C {lab_pin.sym} 5380 40 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 5340 70 5340 140 {lab=ramp}
N 5340 140 6420 140 {lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 5440 230 0 0 {name=Mrst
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
model=nfet_01v8
spiceprefix=X
}
T {about 200 ohm, resets
10 pF in a few ns} 5510 275 0 0 0.2 0.2 {}
N 5460 200 5460 140 {lab=ramp}
N 5460 260 5460 340 {lab=vss}
N 5460 230 5500 230 {lab=vss}
N 5500 230 5500 340 {lab=vss}
N 5420 230 5380 230 {lab=ramp_rst}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 230 0 0 {name=Cramp1 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
T {a quarter of the
10 pF ramp capacitance
less the comparator load} 5730 275 0 0 0.2 0.2 {}
N 5720 200 5720 140 {lab=ramp}
N 5720 260 5720 340 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 230 0 0 {name=Cramp2 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
T {a quarter of the
10 pF ramp capacitance
less the comparator load} 5910 275 0 0 0.2 0.2 {}
N 5900 200 5900 140 {lab=ramp}
N 5900 260 5900 340 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6080 230 0 0 {name=Cramp3 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
T {a quarter of the
10 pF ramp capacitance
less the comparator load} 6090 275 0 0 0.2 0.2 {}
N 6080 200 6080 140 {lab=ramp}
N 6080 260 6080 340 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6260 230 0 0 {name=Cramp4 model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
T {a quarter of the
10 pF ramp capacitance
less the comparator load} 6270 275 0 0 0.2 0.2 {}
N 6260 200 6260 140 {lab=ramp}
N 6260 260 6260 340 {lab=vss}
