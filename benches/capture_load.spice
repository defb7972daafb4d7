* load of one capture flop of column_front on its tap

* the D input stage of sky130_fd_sc_hd__dfrtp_1 (X3, X23 of the kit cell) and
* about 1 fF of the transfer gate and wire behind it
.subckt capture_load tap vdd vss
xn stage tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp stage tap vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cstage stage vss 1f
.ends capture_load
