comparator input noise in the comparison phase, referred to col

vdd vdd 0 {vdd}
vss vss 0 0

* reference diode and sensor bias
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 10u
rshunt ibias 0 100meg

* column and ramp sources; their resistors are noiseless so only the comparator is counted
vcol colsrc 0 0.8 ac 1
rcol colsrc col 2k noisy=0
ccol col 0 1p
vramp rampsrc 0 0.05
rramp rampsrc ramp 500 noisy=0
vaz az 0 0

x1 col ramp az stop ibias vdd vss comparator

* The summing nodes float once az opens, and .noise needs a DC point. These 1 Gohm
* resistors copy the auto-zero level onto them, are noiseless (noisy=0) and act only
* below 60 Hz, well under the 10 kHz lower limit.
rdcp x1.fbm x1.sp 1g noisy=0
rdcn x1.fbp x1.sn 1g noisy=0

.control
set num_threads=1
setcs column_lib = $ROOT/benches/lib
save all

op
let power = -i(vdd)*v(vdd)*1e6 - 10e-6*v(vdd)*1e6
set power = $&power

* comparator gain from the summing node to o3, division and the first pole
ac dec 50 10k 1g
let h = mag(v(x1.o3))
let glf = h[0]
let division = mag(v(x1.sp))[0]
let gain_sum = db(glf/division)
let h1 = mag(v(x1.o1m) - v(x1.o1p))
let h1lf = h1[0]*0.7071
meas ac f1 when h1=$&h1lf fall=1
set division = $&division
set gain = $&gain_sum
let f1 = f1/1e6
set f1 = $&f1

* The figure is referred at o2, the last stage that stays linear through the decision.
* At the stop edge o2 is less than a fifth of its swing past its crossing, while o3 slews
* from a rail and its 0.5 MHz pole would hide the front end's noise. The bandwidth that the
* measured delay implies, 1/(4 x delay), is 3.3 to 3.4 MHz against 5.4 to 8.5 MHz at o2
* (comparator_delay and this deck at tt, slow_cold and fast_hot, schematic), so o2 gives
* the larger figure.
set referred_plus = x1.o2m
set referred_minus = x1.o2p
set referred_source = vcol
source $column_lib/referred_noise.ngs
let noise_uv = $referred_noise*1e6
let enbw = $referred_bandwidth/1e6
let total = onoise_total^2
let resistors = "onoise_total_r.x1.xr1m.rbody"^2 + "onoise_total_r.x1.xr1m.rhead"^2
let resistors = resistors + "onoise_total_r.x1.xr1p.rbody"^2 + "onoise_total_r.x1.xr1p.rhead"^2
let resistors = resistors + "onoise_total_r.x1.xr2m.rbody"^2 + "onoise_total_r.x1.xr2m.rhead"^2
let resistors = resistors + "onoise_total_r.x1.xr2p.rbody"^2 + "onoise_total_r.x1.xr2p.rhead"^2
let share = 100*resistors/total

echo input_noise_uv = $&noise_uv
echo referral_gain = $referred_gain
echo noise_bandwidth_mhz = $&enbw
echo resistor_noise_share_pct = $&share
echo first_pole_mhz = $f1
echo gain_db = $gain
echo input_division = $division
echo comparator_power_uw = $power
.endc
.end
