switch on-resistance over the levels each switch passes

vdd vdd 0 {vdd}
vss vss 0 0

* reference diode and sensor bias
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 10u
rshunt ibias 0 100meg

* calibration switches, both closed, each held 10 mV off its own level
vhi vcal_hi 0 1.2
vlo vcal_lo 0 0.6
vcolhi colhi 0 1.19
vcollo collo 0 0.61
xcalhi colhi vdd vss vcal_hi vcal_lo vdd vss cal_switch
xcallo collo vss vdd vcal_hi vcal_lo vdd vss cal_switch

* auto-zero switches at the level the loop settles to, probed with 1 uA
vcol colsrc 0 0.8
rcol colsrc col 2k
vramp rampsrc 0 0.05
rramp rampsrc ramp 500
x1 col ramp vdd stop ibias vdd vss comparator
iazp 0 x1.sp 1u
iazn 0 x1.sn 1u

* ramp reset switch near vss
vtrim trim 0 0
vreset rst 0 {vdd}
vrun run 0 0
vforce ramp2 0 0.05
xramp trim trim trim trim trim trim rst run ramp2 ibias2 vdd vss ramp_gen
ibias2 ibias2 0 10u
rshunt2 ibias2 0 100meg

.control
set num_threads=1
setcs column_lib = $ROOT/benches/lib
set extreme_low = 1e30
set extreme_high = -1e30

foreach level 1.1 1.2 1.3
  alter vhi dc = $level
  alter vcolhi dc = $level - 0.01
  op
  let r = 0.01/abs(i(vcolhi))
  set extreme_value = $&r
  source $column_lib/extremes.ngs
  echo cal_hi at $level V: $&r ohm
end

foreach level 0.5 0.6 0.7
  alter vlo dc = $level
  alter vcollo dc = $level + 0.01
  op
  let r = 0.01/abs(i(vcollo))
  set extreme_value = $&r
  source $column_lib/extremes.ngs
  echo cal_lo at $level V: $&r ohm
end

op
let raz = max(abs((v(x1.sp) - v(x1.fbm))/1u), abs((v(x1.sn) - v(x1.fbp))/1u))
echo auto-zero at $&v(x1.fbm) V: $&raz ohm
set extreme_value = $&raz
source $column_lib/extremes.ngs

foreach level 0.01 0.05 0.1
  alter vforce dc = $level
  op
  let r = $level/abs(i(vforce))
  set extreme_value = $&r
  source $column_lib/extremes.ngs
  echo ramp reset at $level V: $&r ohm
end

let worst_kohm = $extreme_high/1000
echo worst_ron_kohm = $&worst_kohm
.endc
.end
