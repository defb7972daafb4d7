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

* column loads: capture flops on the taps, counter clock pins on ref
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
xcount0 ref vss vss vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1
xcount1 ref vss vss vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1

.csparam half={vdd/2}
.csparam vdd_level={vdd}

.control
set num_threads=1
save v(ref) v(tapn7) v(vcp) v(vcn) i(vmeter)
tran 100p 3.5u 0 100p

* phase error at every reference edge from start
let worst = 0
let last_miss = 0.6u
let edge = 61
while edge <= 318
  let t_start = edge * 10n + 300n - 2n
  meas tran t_ref when v(ref)=$&half rise=1 td=$&t_start
  let t_window = t_ref - 4n
  meas tran t_fb when v(tapn7)=$&half rise=1 td=$&t_window
  let error = t_fb - t_ref
  if abs(error) > 40p
    let last_miss = t_ref
  end
  if t_ref >= 3.0u
    if abs(error) > worst
      let worst = abs(error)
    end
  end
  let edge = edge + 1
end

let phase_error = worst * 1e12
let lock_time = (last_miss - 0.6u) * 1e6
meas tran supply_current avg i(vmeter) from=3.0u to=3.5u
let power = supply_current * $&vdd_level * 1e6
echo "phase_error_ps = $&phase_error"
echo "lock_time_us = $&lock_time"
echo "dll_power_uw = $&power"
wrdata dll_lock_control.txt v(vcp) v(vcn)
.endc
.end
