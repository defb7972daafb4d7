auto-zero loop gain and phase margin

vdd vdd 0 {vdd}
vss vss 0 0

* reference diode and sensor bias
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 10u
rshunt ibias 0 100meg

* pixel column and ramp held at their auto-zero levels
vcol colsrc 0 0.8
rcol colsrc col 2k
ccol col 0 1p
vramp rampsrc 0 0.05
rramp rampsrc ramp 500
vaz az 0 {vdd}

x1 col ramp az stop ibias vdd vss comparator

* Tian probe: the comparator's zero-volt meters Vazm and Vazp carry the voltage
* injection, these sources the current injection
iinjm 0 x1.fbm dc 0 ac 0
iinjp 0 x1.fbp dc 0 ac 0

.control
set num_threads=1
setcs column_lib = $ROOT/benches/lib
op
set extreme_low = 1e30
set extreme_high = -1e30

* differential loop, then common-mode loop
foreach sign -1 1
  alter @v.x1.vazm[acmag] = 1
  alter @v.x1.vazp[acmag] = $sign
  alter @iinjm[acmag] = 0
  alter @iinjp[acmag] = 0
  ac dec 50 1k 10g
  set tian_voltage_plot = $curplot

  alter @v.x1.vazm[acmag] = 0
  alter @v.x1.vazp[acmag] = 0
  alter @iinjm[acmag] = 1
  alter @iinjp[acmag] = $sign
  ac dec 50 1k 10g
  set tian_return = "v(x1.o1m)"
  set tian_drive = "v(x1.fbm)"
  set tian_current = "i(v.x1.vazm)"
  source $column_lib/loop_margin.ngs
  echo loop $sign: $loop_dc_db dB at 1 kHz, margin $loop_margin deg
  set extreme_value = $loop_margin
  source $column_lib/extremes.ngs
end

echo phase_margin_deg = $extreme_low
.endc
.end
