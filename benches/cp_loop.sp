cp_loop: common-mode loop gain of the charge pump at lock

vsupply vdd 0 {vdd}
vground vss 0 0

* ibias diode as in ramp_gen, drawn by the sensor's 10 uA
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
isensor ibias 0 10u
rshunt ibias 0 100meg

* pfd outputs held in one pulse state at a time
vup_in up_in 0 0
vdn_in dn_in 0 0
xup up_in vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xupb up_in vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xdn dn_in vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xdnb dn_in vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xstart vdd vss vss vdd vdd start sky130_fd_sc_hd__buf_2

xpump up upb dn dnb start vcp vcn ibias vdd vss charge_pump

* the line loads the control pair, with its input at rest
vline_p ref_p 0 0
vline_n ref_n 0 {vdd}
xcore ref_p ref_n vcp vcn ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vdd vss dll_core

* The phase loop holds only the difference of the pair, so a floating source
* through two equal resistors stands for it and leaves the common mode free.
* They are low enough to carry a whole pulse current when up or dn is high alone.
rhold_p vcp hold_p 1k
rhold_n vcn hold_n 1k
vhold hold_p hold_n 0

* current injection of the Tian probe; Vcmfb inside the pump carries the voltage
iinject 0 xpump.cmfb_gate dc 0 ac 0

.csparam vdd_level={vdd}

.control
set num_threads=1
setcs dll_lib = $ROOT/benches/lib
set extreme_low = 1e30
set extreme_high = -1e30

* Between pulses every source is parked on the dummy node and the common mode floats,
* so the loop is closed only while a pulse is high: up (1), dn (2) or both (3).
foreach state 3 1 2
if $state = 2
  alter vup_in dc = 0
else
  alter vup_in dc = $&vdd_level
end
if $state = 1
  alter vdn_in dc = 0
else
  alter vdn_in dc = $&vdd_level
end

* the lock points of every corner lie inside this span of vcp - vcn
foreach control -0.4 -0.2 0 0.2 0.4
  alter vhold dc = $control
  alter @v.xpump.vcmfb[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 50 100 10g
  set tian_voltage_plot = $curplot

  alter @v.xpump.vcmfb[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 100 10g
  set tian_return = "v(xpump.cmfb)"
  set tian_drive = "v(xpump.cmfb_gate)"
  set tian_current = "i(v.xpump.vcmfb)"
  source $dll_lib/loop_margin.ngs
  echo state $state, control $control V: $loop_dc_db dB at 100 Hz, margin $loop_margin deg
  set extreme_value = $loop_margin
  source $dll_lib/extremes.ngs
end
end

echo phase_margin_deg = $extreme_low
.endc
.end
