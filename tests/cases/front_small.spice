* a column front of five cells
.subckt column_front ref stop tap0 tap1 clr arm fine0 fine1 stopped vdd vss
X_1_ clr vss vss vdd vdd _9_ sky130_fd_sc_hd__clkinv_1
X_2_ stop arm vss vss vdd vdd capture sky130_fd_sc_hd__and2_1
X_3_ capture tap0 _9_ vss vss vdd vdd fine0 sky130_fd_sc_hd__dfrtp_1
X_4_ capture tap1 _9_ vss vss vdd vdd fine1 sky130_fd_sc_hd__dfrtp_1
X_5_ ref stop _9_ vss vss vdd vdd stopped sky130_fd_sc_hd__dfrtn_1
.ends column_front
