dll_range: delay line at both ends of the control range

vsupply vdd 0 {vdd}
vground vss 0 0

* ibias diode as in ramp_gen, drawn by the sensor's 10 uA
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
isensor ibias 0 10u
rshunt ibias 0 100meg

* 25 MHz clock so one edge is in the line at a time
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
rclock clock_source ref_clk 50
xbuf ref_clk ref_p ref_n ref vdd vss ref_buf

* control pair at one end, then the other
vcontrol_p control_p 0 0
vcontrol_n control_n 0 {vdd}
rcontrol_p control_p vcp 10k
rcontrol_n control_n vcn 10k
ccontrol_p vcp 0 2p
ccontrol_n vcn 0 2p

xcore ref_p ref_n vcp vcn ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vdd vss dll_core

* one capture flop input on every tap
xf0 vss tap0 vss vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xf1 vss tap1 vss vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xf2 vss tap2 vss vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xf3 vss tap3 vss vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xf4 vss tap4 vss vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xf5 vss tap5 vss vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xf6 vss tap6 vss vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xf7 vss tap7 vss vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xg0 vss tapn0 vss vss vss vdd vdd r0 sky130_fd_sc_hd__dfrtp_1
xg1 vss tapn1 vss vss vss vdd vdd r1 sky130_fd_sc_hd__dfrtp_1
xg2 vss tapn2 vss vss vss vdd vdd r2 sky130_fd_sc_hd__dfrtp_1
xg3 vss tapn3 vss vss vss vdd vdd r3 sky130_fd_sc_hd__dfrtp_1
xg4 vss tapn4 vss vss vss vdd vdd r4 sky130_fd_sc_hd__dfrtp_1
xg5 vss tapn5 vss vss vss vdd vdd r5 sky130_fd_sc_hd__dfrtp_1
xg6 vss tapn6 vss vss vss vdd vdd r6 sky130_fd_sc_hd__dfrtp_1
xg7 vss tapn7 vss vss vss vdd vdd r7 sky130_fd_sc_hd__dfrtp_1

.csparam half={vdd/2}
.csparam vdd_level={vdd}

.control
set num_threads=1
save v(ref_p) v(tap7)

tran 20p 60n
meas tran slow_launch when v(ref_p)=$&half rise=2
meas tran slow_arrive when v(tap7)=$&half rise=1 td=slow_launch
let slowest = (slow_arrive - slow_launch) * 1e9
set slowest_value = $&slowest

alter vcontrol_p dc = $&vdd_level
alter vcontrol_n dc = 0
tran 20p 60n
meas tran fast_launch when v(ref_p)=$&half rise=2
meas tran fast_arrive when v(tap7)=$&half rise=1 td=fast_launch
let fastest = (fast_arrive - fast_launch) * 1e9
set fastest_value = $&fastest

echo "slowest_ns = $slowest_value"
echo "fastest_ns = $fastest_value"
.endc
.end
