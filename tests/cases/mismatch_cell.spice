* two-device cell for the mismatch probe tests
.subckt pair in out bias vdd vss
XMA out in bias vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145
+ as=0.145 pd=1.58 ps=1.58
XMB out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
.ends
.subckt other a b vss
XMC a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
