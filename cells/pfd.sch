v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 60 0 0 {name=p1 lab=ref}
C {ipin.sym} -160 1260 0 0 {name=p2 lab=fb}
C {ipin.sym} -160 660 0 0 {name=p3 lab=start}
C {opin.sym} 3560 360 0 0 {name=p4 lab=up}
C {opin.sym} 3560 60 0 0 {name=p5 lab=upb}
C {opin.sym} 3560 1560 0 0 {name=p6 lab=dn}
C {opin.sym} 3560 1260 0 0 {name=p7 lab=dnb}
C {iopin.sym} -380 -80 0 1 {name=p8 lab=vdd}
C {iopin.sym} -380 1660 0 1 {name=p9 lab=vss}
N -380 -80 2940 -80 {lab=vdd}
N -300 -80 -300 1120 {lab=vdd}
N -300 520 3340 520 {lab=vdd}
N -300 1120 2940 1120 {lab=vdd}
N 20 320 3700 320 {lab=vss}
N 20 1040 3700 1040 {lab=vss}
N 20 1520 3700 1520 {lab=vss}
N -380 1660 3700 1660 {lab=vss}
N 3700 320 3700 1660 {lab=vss}
T {ref buffer} -20 -150 0 0 0.3 0.3 {}
T {up flop} 1540 -150 0 0 0.3 0.3 {}
T {up outputs} 2420 -150 0 0 0.3 0.3 {}
T {start buffer} -20 460 0 0 0.3 0.3 {}
T {ready flop} 560 460 0 0 0.3 0.3 {}
T {reset gate and stretch} 2480 450 0 0 0.3 0.3 {}
T {fb buffer} -20 1690 0 0 0.3 0.3 {}
T {dummy load} 820 1690 0 0 0.3 0.3 {}
T {down flop} 1540 1690 0 0 0.3 0.3 {}
T {down outputs} 2420 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1p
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
T {input buffer, same as fb;
strong n side puts the
threshold low so the slow tap
edge and the sharp ref edge
switch alike} 130 -28 0 0 0.2 0.2 {}
N 20 -30 20 -80 {lab=vdd}
N 20 0 60 0 {lab=vdd}
N 60 0 60 -80 {lab=vdd}
N 20 30 20 60 {lab=ref_b}
N -160 60 -20 60 {lab=ref}
N -20 0 -20 60 {lab=ref}
N -20 60 -20 120 {lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MI1n
W=1.68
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
T {input buffer, same as fb;
strong n side puts the
threshold low so the slow tap
edge and the sharp ref edge
switch alike} 130 92 0 0 0.2 0.2 {}
N 20 90 20 60 {lab=ref_b}
N 20 150 20 320 {lab=vss}
N 20 120 60 120 {lab=vss}
N 60 120 60 320 {lab=vss}
N 20 60 380 60 {lab=ref_b}
C {lab_wire.sym} 200 60 0 0 {name=l1 sig_type=std_logic lab=ref_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI2p
W=1.68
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
T {input buffer, same as fb} 530 -28 0 0 0.2 0.2 {}
N 420 -30 420 -80 {lab=vdd}
N 420 0 460 0 {lab=vdd}
N 460 0 460 -80 {lab=vdd}
N 420 30 420 60 {lab=clock_ref}
N 380 0 380 60 {lab=ref_b}
N 380 60 380 120 {lab=ref_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MI2n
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
model=nfet_01v8
spiceprefix=X
}
T {input buffer, same as fb} 530 92 0 0 0.2 0.2 {}
N 420 90 420 60 {lab=clock_ref}
N 420 150 420 320 {lab=vss}
N 420 120 460 120 {lab=vss}
N 460 120 460 320 {lab=vss}
N 420 60 1460 60 {lab=clock_ref}
C {lab_wire.sym} 800 60 0 0 {name=l2 sig_type=std_logic lab=clock_ref}
N 1460 60 1460 120 {lab=clock_ref}
N 1460 120 1540 120 {lab=clock_ref}
N 1460 120 1460 440 {lab=clock_ref}
N 460 440 940 440 {lab=clock_ref}
N 940 440 1460 440 {lab=clock_ref}
N 1460 440 1940 440 {lab=clock_ref}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MI3p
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
T {input buffer, same as ref;
strong n side puts the
threshold low so the slow tap
edge and the sharp ref edge
switch alike} 130 1172 0 0 0.2 0.2 {}
N 20 1170 20 1120 {lab=vdd}
N 20 1200 60 1200 {lab=vdd}
N 60 1200 60 1120 {lab=vdd}
N 20 1230 20 1260 {lab=fb_b}
N -160 1260 -20 1260 {lab=fb}
N -20 1200 -20 1260 {lab=fb}
N -20 1260 -20 1320 {lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MI3n
W=1.68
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
T {input buffer, same as ref;
strong n side puts the
threshold low so the slow tap
edge and the sharp ref edge
switch alike} 130 1292 0 0 0.2 0.2 {}
N 20 1290 20 1260 {lab=fb_b}
N 20 1350 20 1520 {lab=vss}
N 20 1320 60 1320 {lab=vss}
N 60 1320 60 1520 {lab=vss}
N 20 1260 380 1260 {lab=fb_b}
C {lab_wire.sym} 200 1260 0 0 {name=l3 sig_type=std_logic lab=fb_b}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MI4p
W=1.68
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
T {input buffer, same as ref} 530 1172 0 0 0.2 0.2 {}
N 420 1170 420 1120 {lab=vdd}
N 420 1200 460 1200 {lab=vdd}
N 460 1200 460 1120 {lab=vdd}
N 420 1230 420 1260 {lab=clock_fb}
N 380 1200 380 1260 {lab=fb_b}
N 380 1260 380 1320 {lab=fb_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MI4n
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
model=nfet_01v8
spiceprefix=X
}
T {input buffer, same as ref} 530 1292 0 0 0.2 0.2 {}
N 420 1290 420 1260 {lab=clock_fb}
N 420 1350 420 1520 {lab=vss}
N 420 1320 460 1320 {lab=vss}
N 460 1320 460 1520 {lab=vss}
N 420 1260 760 1260 {lab=clock_fb}
C {lab_wire.sym} 620 1260 0 0 {name=l4 sig_type=std_logic lab=clock_fb}
N 760 1260 820 1260 {lab=clock_fb}
N 760 1260 760 1600 {lab=clock_fb}
N 760 1600 1460 1600 {lab=clock_fb}
N 1460 1600 1940 1600 {lab=clock_fb}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI5p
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
T {holds the ready flop in reset} 130 572 0 0 0.2 0.2 {}
N 20 570 20 520 {lab=vdd}
N 20 600 60 600 {lab=vdd}
N 60 600 60 520 {lab=vdd}
N 20 630 20 660 {lab=start_n}
N -160 660 -20 660 {lab=start}
N -20 600 -20 660 {lab=start}
N -20 660 -20 720 {lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MI5n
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
T {holds the ready flop in reset} 130 692 0 0 0.2 0.2 {}
N 20 690 20 660 {lab=start_n}
N 20 750 20 1040 {lab=vss}
N 20 720 60 720 {lab=vss}
N 60 720 60 1040 {lab=vss}
N 20 660 400 660 {lab=start_n}
C {lab_wire.sym} 300 660 0 0 {name=l5 sig_type=std_logic lab=start_n}
N 400 660 400 840 {lab=start_n}
N 400 840 500 840 {lab=start_n}
N 500 840 540 840 {lab=start_n}
N 500 840 500 600 {lab=start_n}
N 500 600 540 600 {lab=start_n}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MR1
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
T {dynamic flop, reset blocks
the precharge} 690 572 0 0 0.2 0.2 {}
N 580 570 580 520 {lab=vdd}
N 580 600 620 600 {lab=vdd}
N 620 600 620 520 {lab=vdd}
N 580 630 580 690 {lab=stack_R}
C {lab_wire.sym} 580 660 0 0 {name=l6 sig_type=std_logic lab=stack_R}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=MR2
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
T {dynamic flop, charges a while
the clock is low} 690 692 0 0 0.2 0.2 {}
N 580 720 620 720 {lab=vdd}
N 620 720 620 600 {lab=vdd}
N 580 750 580 780 {lab=a_R}
N 460 440 460 720 {lab=clock_ref}
N 460 720 540 720 {lab=clock_ref}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=MR3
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
T {dynamic flop reset} 690 812 0 0 0.2 0.2 {}
N 580 810 580 780 {lab=a_R}
N 580 870 580 1040 {lab=vss}
N 580 840 620 840 {lab=vss}
N 620 840 620 1040 {lab=vss}
N 580 780 980 780 {lab=a_R}
C {lab_wire.sym} 780 780 0 0 {name=l7 sig_type=std_logic lab=a_R}
N 980 600 980 720 {lab=a_R}
N 980 720 980 780 {lab=a_R}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MR4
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
T {dynamic flop second stage} 1130 572 0 0 0.2 0.2 {}
N 1020 570 1020 520 {lab=vdd}
N 1020 600 1060 600 {lab=vdd}
N 1060 600 1060 520 {lab=vdd}
N 1020 630 1020 660 {lab=ready_b}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MR5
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
T {dynamic flop second stage} 1130 692 0 0 0.2 0.2 {}
N 1020 690 1020 660 {lab=ready_b}
N 1020 750 1020 810 {lab=foot_R}
C {lab_wire.sym} 1020 800 0 0 {name=l8 sig_type=std_logic lab=foot_R}
N 1020 720 1060 720 {lab=vss}
N 1060 720 1060 840 {lab=vss}
N 1020 660 1420 660 {lab=ready_b}
C {lab_wire.sym} 1300 660 0 0 {name=l9 sig_type=std_logic lab=ready_b}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MR6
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
T {clocked foot, evaluates on
the rising edge} 1130 812 0 0 0.2 0.2 {}
N 1020 870 1020 1040 {lab=vss}
N 1020 840 1060 840 {lab=vss}
N 1060 840 1060 1040 {lab=vss}
N 940 440 940 840 {lab=clock_ref}
N 940 840 980 840 {lab=clock_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1440 600 0 0 {name=MI6p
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
T {ready output} 1570 572 0 0 0.2 0.2 {}
N 1460 570 1460 520 {lab=vdd}
N 1460 600 1500 600 {lab=vdd}
N 1500 600 1500 520 {lab=vdd}
N 1460 630 1460 660 {lab=ready}
N 1420 600 1420 660 {lab=ready_b}
N 1420 660 1420 720 {lab=ready_b}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=MI6n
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
T {ready output} 1570 692 0 0 0.2 0.2 {}
N 1460 690 1460 660 {lab=ready}
N 1460 750 1460 1040 {lab=vss}
N 1460 720 1500 720 {lab=vss}
N 1500 720 1500 1040 {lab=vss}
N 1460 660 1800 660 {lab=ready}
C {lab_wire.sym} 1700 660 0 0 {name=l10 sig_type=std_logic lab=ready}
N 1800 660 1800 960 {lab=ready}
N 1800 960 1900 960 {lab=ready}
N 1900 960 1940 960 {lab=ready}
N 1900 960 1900 720 {lab=ready}
N 1900 720 1940 720 {lab=ready}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MX1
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
T {dummy gates match the ready
flop on clock_ref} 970 1172 0 0 0.2 0.2 {}
N 860 1170 860 1120 {lab=vdd}
N 860 1200 900 1200 {lab=vdd}
N 860 1230 900 1230 {lab=vdd}
N 900 1230 900 1200 {lab=vdd}
N 900 1200 900 1120 {lab=vdd}
N 820 1200 820 1260 {lab=clock_fb}
N 820 1260 820 1320 {lab=clock_fb}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MX2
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
T {dummy gates match the ready
flop on clock_ref} 970 1292 0 0 0.2 0.2 {}
N 860 1290 900 1290 {lab=vss}
N 900 1290 900 1320 {lab=vss}
N 860 1320 900 1320 {lab=vss}
N 900 1320 900 1520 {lab=vss}
N 860 1350 860 1520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MU1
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
T {dynamic flop, reset blocks
the precharge} 1690 -28 0 0 0.2 0.2 {}
N 1580 -30 1580 -80 {lab=vdd}
N 1580 0 1620 0 {lab=vdd}
N 1620 0 1620 -80 {lab=vdd}
N 1580 30 1580 90 {lab=stack_U}
C {lab_wire.sym} 1580 60 0 0 {name=l11 sig_type=std_logic lab=stack_U}
N 1500 0 1540 0 {lab=reset}
N 1500 0 1500 240 {lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 0 {name=MU2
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
T {dynamic flop, charges a while
the clock is low} 1690 92 0 0 0.2 0.2 {}
N 1580 120 1620 120 {lab=vdd}
N 1620 120 1620 0 {lab=vdd}
N 1580 150 1580 180 {lab=a_U}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MU3
W=1.68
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
T {dynamic flop reset; 1.68 um,
as at 0.42 um its threshold
sigma moved the lock by 8 ps} 1690 212 0 0 0.2 0.2 {}
N 1580 210 1580 180 {lab=a_U}
N 1580 270 1580 320 {lab=vss}
N 1580 240 1620 240 {lab=vss}
N 1620 240 1620 320 {lab=vss}
N 1500 240 1540 240 {lab=reset}
N 1580 180 1980 180 {lab=a_U}
C {lab_wire.sym} 1780 180 0 0 {name=l12 sig_type=std_logic lab=a_U}
N 1980 0 1980 120 {lab=a_U}
N 1980 120 1980 180 {lab=a_U}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MU4
W=3.36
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
T {dynamic flop second stage;
3.36 um keeps the 2 to 1
ratio to MU5} 2130 -28 0 0 0.2 0.2 {}
N 2020 -30 2020 -80 {lab=vdd}
N 2020 0 2060 0 {lab=vdd}
N 2060 0 2060 -80 {lab=vdd}
N 2020 30 2020 60 {lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MU5
W=1.68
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
T {dynamic flop second stage;
1.68 um, as at 0.42 um its
threshold sigma moved the
lock by 9 ps} 2130 92 0 0 0.2 0.2 {}
N 2020 90 2020 60 {lab=up_b}
N 2020 150 2020 210 {lab=foot_U}
C {lab_wire.sym} 2020 200 0 0 {name=l13 sig_type=std_logic lab=foot_U}
N 2020 120 2060 120 {lab=vss}
N 2060 120 2060 240 {lab=vss}
N 2020 60 2340 60 {lab=up_b}
C {lab_wire.sym} 2200 60 0 0 {name=l14 sig_type=std_logic lab=up_b}
N 2340 60 2420 60 {lab=up_b}
N 2340 60 2340 480 {lab=up_b}
N 2340 480 2340 600 {lab=up_b}
N 2340 600 2380 600 {lab=up_b}
N 2340 480 1860 480 {lab=up_b}
N 1860 480 1860 840 {lab=up_b}
N 1860 840 1940 840 {lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=MU6
W=1.68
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
T {clocked foot, evaluates on
the rising edge; 1.68 um, as
at 0.42 um its threshold
sigma moved the lock by 10 ps} 2130 212 0 0 0.2 0.2 {}
N 2020 270 2020 320 {lab=vss}
N 2020 240 2060 240 {lab=vss}
N 2060 240 2060 320 {lab=vss}
N 1940 440 1940 240 {lab=clock_ref}
N 1940 240 1980 240 {lab=clock_ref}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MD1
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
T {dynamic flop, reset blocks
the precharge} 1690 1172 0 0 0.2 0.2 {}
N 1580 1170 1580 1120 {lab=vdd}
N 1580 1200 1620 1200 {lab=vdd}
N 1620 1200 1620 1120 {lab=vdd}
N 1580 1230 1580 1290 {lab=stack_D}
C {lab_wire.sym} 1580 1260 0 0 {name=l15 sig_type=std_logic lab=stack_D}
N 1500 1200 1540 1200 {lab=reset}
N 1500 1200 1500 1440 {lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1320 0 0 {name=MD2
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
T {dynamic flop, charges a while
the clock is low} 1690 1292 0 0 0.2 0.2 {}
N 1580 1320 1620 1320 {lab=vdd}
N 1620 1320 1620 1200 {lab=vdd}
N 1580 1350 1580 1380 {lab=a_D}
N 1460 1600 1460 1320 {lab=clock_fb}
N 1460 1320 1540 1320 {lab=clock_fb}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1440 0 0 {name=MD3
W=1.68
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
T {dynamic flop reset; 1.68 um,
as at 0.42 um its threshold
sigma moved the lock by 11 ps} 1690 1412 0 0 0.2 0.2 {}
N 1580 1410 1580 1380 {lab=a_D}
N 1580 1470 1580 1520 {lab=vss}
N 1580 1440 1620 1440 {lab=vss}
N 1620 1440 1620 1520 {lab=vss}
N 1500 1440 1540 1440 {lab=reset}
N 1580 1380 1980 1380 {lab=a_D}
C {lab_wire.sym} 1780 1380 0 0 {name=l16 sig_type=std_logic lab=a_D}
N 1980 1200 1980 1320 {lab=a_D}
N 1980 1320 1980 1380 {lab=a_D}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MD4
W=3.36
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
T {dynamic flop second stage;
3.36 um, as at 0.84 um its
threshold sigma moved the
lock by 12 ps} 2130 1172 0 0 0.2 0.2 {}
N 2020 1170 2020 1120 {lab=vdd}
N 2020 1200 2060 1200 {lab=vdd}
N 2060 1200 2060 1120 {lab=vdd}
N 2020 1230 2020 1260 {lab=dn_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1320 0 0 {name=MD5
W=1.68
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
T {dynamic flop second stage;
1.68 um to match MU5} 2130 1292 0 0 0.2 0.2 {}
N 2020 1290 2020 1260 {lab=dn_b}
N 2020 1350 2020 1410 {lab=foot_D}
C {lab_wire.sym} 2020 1400 0 0 {name=l17 sig_type=std_logic lab=foot_D}
N 2020 1320 2060 1320 {lab=vss}
N 2060 1320 2060 1440 {lab=vss}
N 2020 1260 2360 1260 {lab=dn_b}
C {lab_wire.sym} 2200 1260 0 0 {name=l18 sig_type=std_logic lab=dn_b}
N 2360 1260 2420 1260 {lab=dn_b}
N 2360 1260 2360 840 {lab=dn_b}
N 2360 840 2380 840 {lab=dn_b}
N 2360 840 2360 720 {lab=dn_b}
N 2360 720 2380 720 {lab=dn_b}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=MD6
W=1.68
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
T {clocked foot, evaluates on
the rising edge; 1.68 um to
match MU6} 2130 1412 0 0 0.2 0.2 {}
N 2020 1470 2020 1520 {lab=vss}
N 2020 1440 2060 1440 {lab=vss}
N 2060 1440 2060 1520 {lab=vss}
N 1940 1600 1940 1440 {lab=clock_fb}
N 1940 1440 1980 1440 {lab=clock_fb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MO1
W=1.68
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
T {reset gate, both flops set} 2530 572 0 0 0.2 0.2 {}
N 2420 570 2420 520 {lab=vdd}
N 2420 600 2460 600 {lab=vdd}
N 2460 600 2460 520 {lab=vdd}
N 2420 630 2420 690 {lab=or_mid}
C {lab_wire.sym} 2420 660 0 0 {name=l19 sig_type=std_logic lab=or_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2400 720 0 0 {name=MO2
W=1.68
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
T {reset gate, both flops set} 2530 692 0 0 0.2 0.2 {}
N 2420 720 2460 720 {lab=vdd}
N 2460 720 2460 600 {lab=vdd}
N 2420 750 2420 780 {lab=reset_early}
C {sky130_fd_pr/pfet_01v8.sym} 1960 720 0 0 {name=MO3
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
T {reset gate, held until ready} 2090 692 0 0 0.2 0.2 {}
N 1980 690 1980 520 {lab=vdd}
N 1980 720 2020 720 {lab=vdd}
N 2020 720 2020 520 {lab=vdd}
N 1980 750 1980 780 {lab=reset_early}
C {sky130_fd_pr/nfet_01v8.sym} 1960 840 0 0 {name=MO4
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
model=nfet_01v8
spiceprefix=X
}
T {reset gate, both flops set} 2090 812 0 0 0.2 0.2 {}
N 1980 810 1980 780 {lab=reset_early}
N 1980 870 1980 900 {lab=and_mid}
N 1980 840 2020 840 {lab=vss}
N 2020 840 2020 960 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 840 0 0 {name=MO5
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
model=nfet_01v8
spiceprefix=X
}
T {reset gate, both flops set} 2530 812 0 0 0.2 0.2 {}
N 2420 810 2420 780 {lab=reset_early}
N 2420 870 2420 900 {lab=and_mid}
N 2420 840 2460 840 {lab=vss}
N 2460 840 2460 1040 {lab=vss}
N 1980 780 2420 780 {lab=reset_early}
N 2420 780 2820 780 {lab=reset_early}
C {lab_wire.sym} 2720 780 0 0 {name=l20 sig_type=std_logic lab=reset_early}
C {sky130_fd_pr/nfet_01v8.sym} 1960 960 0 0 {name=MO6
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
model=nfet_01v8
spiceprefix=X
}
T {reset gate, held until ready} 2090 932 0 0 0.2 0.2 {}
N 1980 930 1980 900 {lab=and_mid}
N 1980 990 1980 1040 {lab=vss}
N 1980 960 2020 960 {lab=vss}
N 2020 960 2020 1040 {lab=vss}
N 1980 900 2420 900 {lab=and_mid}
C {lab_wire.sym} 2200 900 0 0 {name=l21 sig_type=std_logic lab=and_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2840 720 0 0 {name=MI7p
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
T {stretches the reset pulse
against a dead zone} 2970 692 0 0 0.2 0.2 {}
N 2860 690 2860 520 {lab=vdd}
N 2860 720 2900 720 {lab=vdd}
N 2900 720 2900 520 {lab=vdd}
N 2860 750 2860 780 {lab=reset_mid}
N 2820 720 2820 780 {lab=reset_early}
N 2820 780 2820 840 {lab=reset_early}
C {sky130_fd_pr/nfet_01v8.sym} 2840 840 0 0 {name=MI7n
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
T {stretches the reset pulse
against a dead zone} 2970 812 0 0 0.2 0.2 {}
N 2860 810 2860 780 {lab=reset_mid}
N 2860 870 2860 1040 {lab=vss}
N 2860 840 2900 840 {lab=vss}
N 2900 840 2900 1040 {lab=vss}
N 2860 780 3260 780 {lab=reset_mid}
C {lab_wire.sym} 3140 780 0 0 {name=l22 sig_type=std_logic lab=reset_mid}
C {sky130_fd_pr/pfet_01v8.sym} 3280 720 0 0 {name=MI8p
W=1.68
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
T {drives four reset gates} 3410 692 0 0 0.2 0.2 {}
N 3300 690 3300 520 {lab=vdd}
N 3300 720 3340 720 {lab=vdd}
N 3340 720 3340 520 {lab=vdd}
N 3300 750 3300 780 {lab=reset}
N 3260 720 3260 780 {lab=reset_mid}
N 3260 780 3260 840 {lab=reset_mid}
C {sky130_fd_pr/nfet_01v8.sym} 3280 840 0 0 {name=MI8n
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
model=nfet_01v8
spiceprefix=X
}
T {drives four reset gates} 3410 812 0 0 0.2 0.2 {}
N 3300 810 3300 780 {lab=reset}
N 3300 870 3300 1040 {lab=vss}
N 3300 840 3340 840 {lab=vss}
N 3340 840 3340 1040 {lab=vss}
N 3300 780 3380 780 {lab=reset}
N 3380 780 3380 400 {lab=reset}
N 3380 780 3380 1080 {lab=reset}
N 3380 400 1500 400 {lab=reset}
C {lab_wire.sym} 3240 400 0 0 {name=l23 sig_type=std_logic lab=reset}
N 1500 400 1500 240 {lab=reset}
N 3380 1080 1500 1080 {lab=reset}
N 1500 1080 1500 1200 {lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 2440 0 0 0 {name=MI10p
W=1.68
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
T {drives the pump steering gates} 2570 -28 0 0 0.2 0.2 {}
N 2460 -30 2460 -80 {lab=vdd}
N 2460 0 2500 0 {lab=vdd}
N 2500 0 2500 -80 {lab=vdd}
N 2460 30 2460 60 {lab=up}
N 2420 0 2420 60 {lab=up_b}
N 2420 60 2420 120 {lab=up_b}
C {sky130_fd_pr/nfet_01v8.sym} 2440 120 0 0 {name=MI10n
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
model=nfet_01v8
spiceprefix=X
}
T {drives the pump steering gates} 2570 92 0 0 0.2 0.2 {}
N 2460 90 2460 60 {lab=up}
N 2460 150 2460 320 {lab=vss}
N 2460 120 2500 120 {lab=vss}
N 2500 120 2500 320 {lab=vss}
N 2460 60 2820 60 {lab=up}
N 2820 60 2860 60 {lab=up}
N 2820 60 2820 360 {lab=up}
N 2820 360 3560 360 {lab=up}
C {sky130_fd_pr/pfet_01v8.sym} 2880 0 0 0 {name=MI11p
W=1.68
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
T {drives the pump steering gates} 3010 -28 0 0 0.2 0.2 {}
N 2900 -30 2900 -80 {lab=vdd}
N 2900 0 2940 0 {lab=vdd}
N 2940 0 2940 -80 {lab=vdd}
N 2900 30 2900 60 {lab=upb}
N 2860 0 2860 60 {lab=up}
N 2860 60 2860 120 {lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 2880 120 0 0 {name=MI11n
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
model=nfet_01v8
spiceprefix=X
}
T {drives the pump steering gates} 3010 92 0 0 0.2 0.2 {}
N 2900 90 2900 60 {lab=upb}
N 2900 150 2900 320 {lab=vss}
N 2900 120 2940 120 {lab=vss}
N 2940 120 2940 320 {lab=vss}
N 2900 60 3560 60 {lab=upb}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1200 0 0 {name=MI12p
W=1.68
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
T {drives the pump steering gates} 2570 1172 0 0 0.2 0.2 {}
N 2460 1170 2460 1120 {lab=vdd}
N 2460 1200 2500 1200 {lab=vdd}
N 2500 1200 2500 1120 {lab=vdd}
N 2460 1230 2460 1260 {lab=dn}
N 2420 1200 2420 1260 {lab=dn_b}
N 2420 1260 2420 1320 {lab=dn_b}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1320 0 0 {name=MI12n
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
model=nfet_01v8
spiceprefix=X
}
T {drives the pump steering gates} 2570 1292 0 0 0.2 0.2 {}
N 2460 1290 2460 1260 {lab=dn}
N 2460 1350 2460 1520 {lab=vss}
N 2460 1320 2500 1320 {lab=vss}
N 2500 1320 2500 1520 {lab=vss}
N 2460 1260 2820 1260 {lab=dn}
N 2820 1260 2860 1260 {lab=dn}
N 2820 1260 2820 1560 {lab=dn}
N 2820 1560 3560 1560 {lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1200 0 0 {name=MI13p
W=1.68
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
T {drives the pump steering gates} 3010 1172 0 0 0.2 0.2 {}
N 2900 1170 2900 1120 {lab=vdd}
N 2900 1200 2940 1200 {lab=vdd}
N 2940 1200 2940 1120 {lab=vdd}
N 2900 1230 2900 1260 {lab=dnb}
N 2860 1200 2860 1260 {lab=dn}
N 2860 1260 2860 1320 {lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1320 0 0 {name=MI13n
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
model=nfet_01v8
spiceprefix=X
}
T {drives the pump steering gates} 3010 1292 0 0 0.2 0.2 {}
N 2900 1290 2900 1260 {lab=dnb}
N 2900 1350 2900 1520 {lab=vss}
N 2900 1320 2940 1320 {lab=vss}
N 2940 1320 2940 1520 {lab=vss}
N 2900 1260 3560 1260 {lab=dnb}
