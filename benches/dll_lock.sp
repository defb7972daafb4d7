dll_lock: delay-locked loop from power-up

.include $ROOT/spice/dll.spice

* supply ramps from zero through the package
vsupply supply_source 0 pwl(0 0 50n 0 250n {vdd})
rsupply supply_source vdd 0.5
vground vss 0 0
vmeter vdd vdd_dll 0

* ibias diode as in ramp_gen, drawn by the sensor's 10 uA
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
isensor ibias 0 pwl(0 0 250n 10u)
rshunt ibias 0 100meg

* 100 MHz reference through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 300n 100p 100p 4.9n 10n)
rclock clock_source ref_clk 50

* start from the controller through a kit buffer
vstart start_source 0 pwl(0 0 500n 0 600n {vdd})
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
.csparam vdd_level={vdd}

.control
set num_threads=1
setcs dll_lib = $ROOT/benches/lib
save v(ref) v(tapn7) v(vcp) v(vcn) i(vmeter)

* At the default reltol the 250 ps pump pulses are integrated with a charge error that
* moves the lock point by up to 100 ps, so the tolerance is tightened from 2 us, four loop
* time constants before the window; the whole run at 1e-4 costs 2.6 times as much.
stop when time > 2u
tran 100p 3.5u 0 100p
delete all
option reltol=1e-4
resume

* phase error at every reference edge from start
set lock_ref = "v(ref)"
set lock_fb = "v(tapn7)"
set lock_level = $&half
set lock_period = 10e-9
set lock_from = 610e-9
set lock_edges = 288
set lock_settled = 3.0e-6
set lock_band = 40e-12
source $dll_lib/lock_error.ngs

if lock_failed > 0
  echo "a reference or feedback edge is missing"
else
  let phase_error = lock_worst * 1e12
  let lock_time = (lock_last_miss - 0.6u) * 1e6
  echo "phase_error_ps = $&phase_error"
  echo "lock_time_us = $&lock_time"
  if lock_gain > 0
    echo "loop_gain = $&lock_gain"
  end
end

meas tran supply_current avg i(vmeter) from=3.0u to=3.5u
let dll_power = supply_current * $&vdd_level * 1e6
echo "dll_power_uw = $&dll_power"
wrdata dll_lock_control.txt v(vcp) v(vcn)
.endc
.end
