relock: delay-locked loop after a stopped reference

.include $ROOT/spice/dll.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_dll 0

* ibias diode as in ramp_gen, drawn by the sensor's 10 uA
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
isensor ibias 0 10u
rshunt ibias 0 100meg

* Three reference periods, then the reference stops low for 400 ns and returns.
* The edge left in the line sets the detector's feedback flop with no reference
* edge to clear it, so the pump drives the filter to the slow end of the line.
vburst burst_source 0 pwl(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd}
+ 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
vclock clock_source burst_source pulse(0 {vdd} 450n 100p 100p 4.9n 10n)
rclock clock_source ref_clk 50

* start from the controller through a kit buffer, high before the first edge
vstart start_source 0 pwl(0 0 5n 0 10n {vdd})
xstart start_source vss vss vdd vdd start sky130_fd_sc_hd__buf_2

xdll ref_clk start ibias ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vcp vcn vdd_dll vss dll

* column loads: the D input stage of sky130_fd_sc_hd__dfrtp_1 stands for each capture
* flop to keep the run inside its time limit, and whole flops load ref as counter clock pins
xload_n_tap0 d_tap0 tap0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap0 d_tap0 tap0 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap0 d_tap0 0 1f
xload_n_tap1 d_tap1 tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap1 d_tap1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap1 d_tap1 0 1f
xload_n_tap2 d_tap2 tap2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap2 d_tap2 tap2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap2 d_tap2 0 1f
xload_n_tap3 d_tap3 tap3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap3 d_tap3 tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap3 d_tap3 0 1f
xload_n_tap4 d_tap4 tap4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap4 d_tap4 tap4 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap4 d_tap4 0 1f
xload_n_tap5 d_tap5 tap5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap5 d_tap5 tap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap5 d_tap5 0 1f
xload_n_tap6 d_tap6 tap6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap6 d_tap6 tap6 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap6 d_tap6 0 1f
xload_n_tap7 d_tap7 tap7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tap7 d_tap7 tap7 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tap7 d_tap7 0 1f
xload_n_tapn0 d_tapn0 tapn0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn0 d_tapn0 tapn0 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn0 d_tapn0 0 1f
xload_n_tapn1 d_tapn1 tapn1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn1 d_tapn1 tapn1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn1 d_tapn1 0 1f
xload_n_tapn2 d_tapn2 tapn2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn2 d_tapn2 tapn2 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn2 d_tapn2 0 1f
xload_n_tapn3 d_tapn3 tapn3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn3 d_tapn3 tapn3 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn3 d_tapn3 0 1f
xload_n_tapn4 d_tapn4 tapn4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn4 d_tapn4 tapn4 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn4 d_tapn4 0 1f
xload_n_tapn5 d_tapn5 tapn5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn5 d_tapn5 tapn5 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn5 d_tapn5 0 1f
xload_n_tapn6 d_tapn6 tapn6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn6 d_tapn6 tapn6 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn6 d_tapn6 0 1f
xload_n_tapn7 d_tapn7 tapn7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_p_tapn7 d_tapn7 tapn7 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cload_tapn7 d_tapn7 0 1f
xcount0 ref vss vss vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1
xcount1 ref vss vss vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1

.csparam half={vdd/2}

.control
set num_threads=1
setcs dll_lib = $ROOT/benches/lib
save v(ref) v(tapn7) v(vcp) v(vcn)

* the tolerance of dll_lock, for the same reason
option reltol=1e-4
tran 100p 1.7u 0 100p

* control pair when the reference returns
meas tran stopped_vcp find v(vcp) at=449n
meas tran stopped_vcn find v(vcn) at=449n
let stopped_control = stopped_vcp - stopped_vcn
echo "stopped_control_v = $&stopped_control"

* phase error at every reference edge after the return
set lock_ref = "v(ref)"
set lock_fb = "v(tapn7)"
set lock_level = $&half
set lock_period = 10e-9
set lock_from = 470e-9
set lock_edges = 121
set lock_settled = 1.45e-6
set lock_band = 40e-12
source $dll_lib/lock_error.ngs

if lock_failed > 0
  echo "a reference or feedback edge is missing"
else
  let phase_error = lock_worst * 1e12
  let relock_time = (lock_last_miss - 450n) * 1e6
  echo "phase_error_ps = $&phase_error"
  echo "relock_time_us = $&relock_time"
end
.endc
.end
