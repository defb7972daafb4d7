v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=start}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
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
C {lab_pin.sym} 20 30 0 1 {name=l_MI1p_D sig_type=std_logic lab=ref_b}
C {lab_pin.sym} -20 0 0 0 {name=l_MI1p_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l_MI1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l_MI1p_B sig_type=std_logic lab=vdd}
T {input buffer, same as fb; strong n side puts the threshold low so the slow tap edge and the sharp ref edge switch alike} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MI1n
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
C {lab_pin.sym} 440 -30 0 1 {name=l_MI1n_D sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 400 0 0 0 {name=l_MI1n_G sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 30 0 1 {name=l_MI1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l_MI1n_B sig_type=std_logic lab=vss}
T {input buffer, same as fb; strong n side puts the threshold low so the slow tap edge and the sharp ref edge switch alike} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MI2p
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
C {lab_pin.sym} 860 30 0 1 {name=l_MI2p_D sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 820 0 0 0 {name=l_MI2p_G sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 860 -30 0 1 {name=l_MI2p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l_MI2p_B sig_type=std_logic lab=vdd}
T {input buffer, same as fb} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MI2n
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
C {lab_pin.sym} 1280 -30 0 1 {name=l_MI2n_D sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 1240 0 0 0 {name=l_MI2n_G sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1280 30 0 1 {name=l_MI2n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l_MI2n_B sig_type=std_logic lab=vss}
T {input buffer, same as fb} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MI3p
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
C {lab_pin.sym} 1700 30 0 1 {name=l_MI3p_D sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 1660 0 0 0 {name=l_MI3p_G sig_type=std_logic lab=fb}
C {lab_pin.sym} 1700 -30 0 1 {name=l_MI3p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l_MI3p_B sig_type=std_logic lab=vdd}
T {input buffer, same as ref; strong n side puts the threshold low so the slow tap edge and the sharp ref edge switch alike} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MI3n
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
C {lab_pin.sym} 2120 -30 0 1 {name=l_MI3n_D sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 2080 0 0 0 {name=l_MI3n_G sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 30 0 1 {name=l_MI3n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l_MI3n_B sig_type=std_logic lab=vss}
T {input buffer, same as ref; strong n side puts the threshold low so the slow tap edge and the sharp ref edge switch alike} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MI4p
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
C {lab_pin.sym} 20 290 0 1 {name=l_MI4p_D sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} -20 260 0 0 {name=l_MI4p_G sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 20 230 0 1 {name=l_MI4p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l_MI4p_B sig_type=std_logic lab=vdd}
T {input buffer, same as ref} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MI4n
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
C {lab_pin.sym} 440 230 0 1 {name=l_MI4n_D sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} 400 260 0 0 {name=l_MI4n_G sig_type=std_logic lab=fb_b}
C {lab_pin.sym} 440 290 0 1 {name=l_MI4n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l_MI4n_B sig_type=std_logic lab=vss}
T {input buffer, same as ref} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MI5p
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
C {lab_pin.sym} 860 290 0 1 {name=l_MI5p_D sig_type=std_logic lab=start_n}
C {lab_pin.sym} 820 260 0 0 {name=l_MI5p_G sig_type=std_logic lab=start}
C {lab_pin.sym} 860 230 0 1 {name=l_MI5p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l_MI5p_B sig_type=std_logic lab=vdd}
T {holds the ready flop in reset} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MI5n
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
C {lab_pin.sym} 1280 230 0 1 {name=l_MI5n_D sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1240 260 0 0 {name=l_MI5n_G sig_type=std_logic lab=start}
C {lab_pin.sym} 1280 290 0 1 {name=l_MI5n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l_MI5n_B sig_type=std_logic lab=vss}
T {holds the ready flop in reset} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MR1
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
C {lab_pin.sym} 1700 290 0 1 {name=l_MR1_D sig_type=std_logic lab=stack_R}
C {lab_pin.sym} 1660 260 0 0 {name=l_MR1_G sig_type=std_logic lab=start_n}
C {lab_pin.sym} 1700 230 0 1 {name=l_MR1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 1 {name=l_MR1_B sig_type=std_logic lab=vdd}
T {dynamic flop, reset blocks the precharge} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MR2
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
C {lab_pin.sym} 2120 290 0 1 {name=l_MR2_D sig_type=std_logic lab=a_R}
C {lab_pin.sym} 2080 260 0 0 {name=l_MR2_G sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 2120 230 0 1 {name=l_MR2_S sig_type=std_logic lab=stack_R}
C {lab_pin.sym} 2120 260 0 1 {name=l_MR2_B sig_type=std_logic lab=vdd}
T {dynamic flop, charges a while the clock is low} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MR3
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
C {lab_pin.sym} 20 490 0 1 {name=l_MR3_D sig_type=std_logic lab=a_R}
C {lab_pin.sym} -20 520 0 0 {name=l_MR3_G sig_type=std_logic lab=start_n}
C {lab_pin.sym} 20 550 0 1 {name=l_MR3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l_MR3_B sig_type=std_logic lab=vss}
T {dynamic flop reset} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MR4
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
C {lab_pin.sym} 440 550 0 1 {name=l_MR4_D sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 400 520 0 0 {name=l_MR4_G sig_type=std_logic lab=a_R}
C {lab_pin.sym} 440 490 0 1 {name=l_MR4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 520 0 1 {name=l_MR4_B sig_type=std_logic lab=vdd}
T {dynamic flop second stage} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MR5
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
C {lab_pin.sym} 860 490 0 1 {name=l_MR5_D sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 820 520 0 0 {name=l_MR5_G sig_type=std_logic lab=a_R}
C {lab_pin.sym} 860 550 0 1 {name=l_MR5_S sig_type=std_logic lab=foot_R}
C {lab_pin.sym} 860 520 0 1 {name=l_MR5_B sig_type=std_logic lab=vss}
T {dynamic flop second stage} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MR6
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
C {lab_pin.sym} 1280 490 0 1 {name=l_MR6_D sig_type=std_logic lab=foot_R}
C {lab_pin.sym} 1240 520 0 0 {name=l_MR6_G sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 1280 550 0 1 {name=l_MR6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 520 0 1 {name=l_MR6_B sig_type=std_logic lab=vss}
T {clocked foot, evaluates on the rising edge} 1300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MI6p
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
C {lab_pin.sym} 1700 550 0 1 {name=l_MI6p_D sig_type=std_logic lab=ready}
C {lab_pin.sym} 1660 520 0 0 {name=l_MI6p_G sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 1700 490 0 1 {name=l_MI6p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l_MI6p_B sig_type=std_logic lab=vdd}
T {ready output} 1720 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MI6n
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
C {lab_pin.sym} 2120 490 0 1 {name=l_MI6n_D sig_type=std_logic lab=ready}
C {lab_pin.sym} 2080 520 0 0 {name=l_MI6n_G sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 2120 550 0 1 {name=l_MI6n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l_MI6n_B sig_type=std_logic lab=vss}
T {ready output} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MX1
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
C {lab_pin.sym} 20 810 0 1 {name=l_MX1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l_MX1_G sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} 20 750 0 1 {name=l_MX1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l_MX1_B sig_type=std_logic lab=vdd}
T {dummy gates match the ready flop on clock_ref} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MX2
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
C {lab_pin.sym} 440 750 0 1 {name=l_MX2_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l_MX2_G sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} 440 810 0 1 {name=l_MX2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 1 {name=l_MX2_B sig_type=std_logic lab=vss}
T {dummy gates match the ready flop on clock_ref} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MU1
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
C {lab_pin.sym} 860 810 0 1 {name=l_MU1_D sig_type=std_logic lab=stack_U}
C {lab_pin.sym} 820 780 0 0 {name=l_MU1_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 860 750 0 1 {name=l_MU1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l_MU1_B sig_type=std_logic lab=vdd}
T {dynamic flop, reset blocks the precharge} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MU2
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
C {lab_pin.sym} 1280 810 0 1 {name=l_MU2_D sig_type=std_logic lab=a_U}
C {lab_pin.sym} 1240 780 0 0 {name=l_MU2_G sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 1280 750 0 1 {name=l_MU2_S sig_type=std_logic lab=stack_U}
C {lab_pin.sym} 1280 780 0 1 {name=l_MU2_B sig_type=std_logic lab=vdd}
T {dynamic flop, charges a while the clock is low} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MU3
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
C {lab_pin.sym} 1700 750 0 1 {name=l_MU3_D sig_type=std_logic lab=a_U}
C {lab_pin.sym} 1660 780 0 0 {name=l_MU3_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 810 0 1 {name=l_MU3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l_MU3_B sig_type=std_logic lab=vss}
T {dynamic flop reset; 1.68 um, as at 0.42 um its threshold sigma moved the lock by 8 ps} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MU4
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
C {lab_pin.sym} 2120 810 0 1 {name=l_MU4_D sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2080 780 0 0 {name=l_MU4_G sig_type=std_logic lab=a_U}
C {lab_pin.sym} 2120 750 0 1 {name=l_MU4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 780 0 1 {name=l_MU4_B sig_type=std_logic lab=vdd}
T {dynamic flop second stage; 3.36 um keeps the 2 to 1 ratio to MU5} 2140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MU5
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
C {lab_pin.sym} 20 1010 0 1 {name=l_MU5_D sig_type=std_logic lab=up_b}
C {lab_pin.sym} -20 1040 0 0 {name=l_MU5_G sig_type=std_logic lab=a_U}
C {lab_pin.sym} 20 1070 0 1 {name=l_MU5_S sig_type=std_logic lab=foot_U}
C {lab_pin.sym} 20 1040 0 1 {name=l_MU5_B sig_type=std_logic lab=vss}
T {dynamic flop second stage; 1.68 um, as at 0.42 um its threshold sigma moved the lock by 9 ps} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MU6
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
C {lab_pin.sym} 440 1010 0 1 {name=l_MU6_D sig_type=std_logic lab=foot_U}
C {lab_pin.sym} 400 1040 0 0 {name=l_MU6_G sig_type=std_logic lab=clock_ref}
C {lab_pin.sym} 440 1070 0 1 {name=l_MU6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 1 {name=l_MU6_B sig_type=std_logic lab=vss}
T {clocked foot, evaluates on the rising edge; 1.68 um, as at 0.42 um its threshold sigma moved the lock by 10 ps} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1040 0 0 {name=MD1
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
C {lab_pin.sym} 860 1070 0 1 {name=l_MD1_D sig_type=std_logic lab=stack_D}
C {lab_pin.sym} 820 1040 0 0 {name=l_MD1_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 860 1010 0 1 {name=l_MD1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1040 0 1 {name=l_MD1_B sig_type=std_logic lab=vdd}
T {dynamic flop, reset blocks the precharge} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MD2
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
C {lab_pin.sym} 1280 1070 0 1 {name=l_MD2_D sig_type=std_logic lab=a_D}
C {lab_pin.sym} 1240 1040 0 0 {name=l_MD2_G sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} 1280 1010 0 1 {name=l_MD2_S sig_type=std_logic lab=stack_D}
C {lab_pin.sym} 1280 1040 0 1 {name=l_MD2_B sig_type=std_logic lab=vdd}
T {dynamic flop, charges a while the clock is low} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MD3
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
C {lab_pin.sym} 1700 1010 0 1 {name=l_MD3_D sig_type=std_logic lab=a_D}
C {lab_pin.sym} 1660 1040 0 0 {name=l_MD3_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 1070 0 1 {name=l_MD3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 1 {name=l_MD3_B sig_type=std_logic lab=vss}
T {dynamic flop reset; 1.68 um, as at 0.42 um its threshold sigma moved the lock by 11 ps} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MD4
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
C {lab_pin.sym} 2120 1070 0 1 {name=l_MD4_D sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 2080 1040 0 0 {name=l_MD4_G sig_type=std_logic lab=a_D}
C {lab_pin.sym} 2120 1010 0 1 {name=l_MD4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l_MD4_B sig_type=std_logic lab=vdd}
T {dynamic flop second stage; 3.36 um, as at 0.84 um its threshold sigma moved the lock by 12 ps} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MD5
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
C {lab_pin.sym} 20 1270 0 1 {name=l_MD5_D sig_type=std_logic lab=dn_b}
C {lab_pin.sym} -20 1300 0 0 {name=l_MD5_G sig_type=std_logic lab=a_D}
C {lab_pin.sym} 20 1330 0 1 {name=l_MD5_S sig_type=std_logic lab=foot_D}
C {lab_pin.sym} 20 1300 0 1 {name=l_MD5_B sig_type=std_logic lab=vss}
T {dynamic flop second stage; 1.68 um to match MU5} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MD6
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
C {lab_pin.sym} 440 1270 0 1 {name=l_MD6_D sig_type=std_logic lab=foot_D}
C {lab_pin.sym} 400 1300 0 0 {name=l_MD6_G sig_type=std_logic lab=clock_fb}
C {lab_pin.sym} 440 1330 0 1 {name=l_MD6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l_MD6_B sig_type=std_logic lab=vss}
T {clocked foot, evaluates on the rising edge; 1.68 um to match MU6} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=MO1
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
C {lab_pin.sym} 860 1330 0 1 {name=l_MO1_D sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 820 1300 0 0 {name=l_MO1_G sig_type=std_logic lab=up_b}
C {lab_pin.sym} 860 1270 0 1 {name=l_MO1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1300 0 1 {name=l_MO1_B sig_type=std_logic lab=vdd}
T {reset gate, both flops set} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MO2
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
C {lab_pin.sym} 1280 1330 0 1 {name=l_MO2_D sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 1240 1300 0 0 {name=l_MO2_G sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1280 1270 0 1 {name=l_MO2_S sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 1280 1300 0 1 {name=l_MO2_B sig_type=std_logic lab=vdd}
T {reset gate, both flops set} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MO3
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
C {lab_pin.sym} 1700 1330 0 1 {name=l_MO3_D sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 1660 1300 0 0 {name=l_MO3_G sig_type=std_logic lab=ready}
C {lab_pin.sym} 1700 1270 0 1 {name=l_MO3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l_MO3_B sig_type=std_logic lab=vdd}
T {reset gate, held until ready} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MO4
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
C {lab_pin.sym} 2120 1270 0 1 {name=l_MO4_D sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 2080 1300 0 0 {name=l_MO4_G sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2120 1330 0 1 {name=l_MO4_S sig_type=std_logic lab=and_mid}
C {lab_pin.sym} 2120 1300 0 1 {name=l_MO4_B sig_type=std_logic lab=vss}
T {reset gate, both flops set} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MO5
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
C {lab_pin.sym} 20 1530 0 1 {name=l_MO5_D sig_type=std_logic lab=reset_early}
C {lab_pin.sym} -20 1560 0 0 {name=l_MO5_G sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 20 1590 0 1 {name=l_MO5_S sig_type=std_logic lab=and_mid}
C {lab_pin.sym} 20 1560 0 1 {name=l_MO5_B sig_type=std_logic lab=vss}
T {reset gate, both flops set} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MO6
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
C {lab_pin.sym} 440 1530 0 1 {name=l_MO6_D sig_type=std_logic lab=and_mid}
C {lab_pin.sym} 400 1560 0 0 {name=l_MO6_G sig_type=std_logic lab=ready}
C {lab_pin.sym} 440 1590 0 1 {name=l_MO6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1560 0 1 {name=l_MO6_B sig_type=std_logic lab=vss}
T {reset gate, held until ready} 460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MI7p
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
C {lab_pin.sym} 860 1590 0 1 {name=l_MI7p_D sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 820 1560 0 0 {name=l_MI7p_G sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 860 1530 0 1 {name=l_MI7p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1560 0 1 {name=l_MI7p_B sig_type=std_logic lab=vdd}
T {stretches the reset pulse against a dead zone} 880 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MI7n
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
C {lab_pin.sym} 1280 1530 0 1 {name=l_MI7n_D sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 1240 1560 0 0 {name=l_MI7n_G sig_type=std_logic lab=reset_early}
C {lab_pin.sym} 1280 1590 0 1 {name=l_MI7n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1560 0 1 {name=l_MI7n_B sig_type=std_logic lab=vss}
T {stretches the reset pulse against a dead zone} 1300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MI8p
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
C {lab_pin.sym} 1700 1590 0 1 {name=l_MI8p_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 1660 1560 0 0 {name=l_MI8p_G sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 1700 1530 0 1 {name=l_MI8p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1560 0 1 {name=l_MI8p_B sig_type=std_logic lab=vdd}
T {drives four reset gates} 1720 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MI8n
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
C {lab_pin.sym} 2120 1530 0 1 {name=l_MI8n_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 2080 1560 0 0 {name=l_MI8n_G sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 2120 1590 0 1 {name=l_MI8n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l_MI8n_B sig_type=std_logic lab=vss}
T {drives four reset gates} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MI10p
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
C {lab_pin.sym} 20 1850 0 1 {name=l_MI10p_D sig_type=std_logic lab=up}
C {lab_pin.sym} -20 1820 0 0 {name=l_MI10p_G sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 1790 0 1 {name=l_MI10p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l_MI10p_B sig_type=std_logic lab=vdd}
T {drives the pump steering gates} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=MI10n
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
C {lab_pin.sym} 440 1790 0 1 {name=l_MI10n_D sig_type=std_logic lab=up}
C {lab_pin.sym} 400 1820 0 0 {name=l_MI10n_G sig_type=std_logic lab=up_b}
C {lab_pin.sym} 440 1850 0 1 {name=l_MI10n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1820 0 1 {name=l_MI10n_B sig_type=std_logic lab=vss}
T {drives the pump steering gates} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1820 0 0 {name=MI11p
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
C {lab_pin.sym} 860 1850 0 1 {name=l_MI11p_D sig_type=std_logic lab=upb}
C {lab_pin.sym} 820 1820 0 0 {name=l_MI11p_G sig_type=std_logic lab=up}
C {lab_pin.sym} 860 1790 0 1 {name=l_MI11p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1820 0 1 {name=l_MI11p_B sig_type=std_logic lab=vdd}
T {drives the pump steering gates} 880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MI11n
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
C {lab_pin.sym} 1280 1790 0 1 {name=l_MI11n_D sig_type=std_logic lab=upb}
C {lab_pin.sym} 1240 1820 0 0 {name=l_MI11n_G sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 1850 0 1 {name=l_MI11n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1820 0 1 {name=l_MI11n_B sig_type=std_logic lab=vss}
T {drives the pump steering gates} 1300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=MI12p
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
C {lab_pin.sym} 1700 1850 0 1 {name=l_MI12p_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 1660 1820 0 0 {name=l_MI12p_G sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1700 1790 0 1 {name=l_MI12p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1820 0 1 {name=l_MI12p_B sig_type=std_logic lab=vdd}
T {drives the pump steering gates} 1720 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MI12n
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
C {lab_pin.sym} 2120 1790 0 1 {name=l_MI12n_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 1820 0 0 {name=l_MI12n_G sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 2120 1850 0 1 {name=l_MI12n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1820 0 1 {name=l_MI12n_B sig_type=std_logic lab=vss}
T {drives the pump steering gates} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MI13p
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
C {lab_pin.sym} 20 2110 0 1 {name=l_MI13p_D sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 2080 0 0 {name=l_MI13p_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 2050 0 1 {name=l_MI13p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l_MI13p_B sig_type=std_logic lab=vdd}
T {drives the pump steering gates} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MI13n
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
C {lab_pin.sym} 440 2050 0 1 {name=l_MI13n_D sig_type=std_logic lab=dnb}
C {lab_pin.sym} 400 2080 0 0 {name=l_MI13n_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 2110 0 1 {name=l_MI13n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l_MI13n_B sig_type=std_logic lab=vss}
T {drives the pump steering gates} 460 2020 0 0 0.2 0.2 {}
