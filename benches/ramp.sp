ramp slope at every trim code and slope change over the swing at code 32

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1
vdd vdd 0 {vdd}
vddramp vddr 0 {vdd}
vss vss 0 0

* reference diode is inside ramp_gen
ibias ibias 0 10u
rshunt ibias 0 100meg

* trim code, static during the run
et0 t0s 0 vdd 0 {b0}
et1 t1s 0 vdd 0 {b1}
et2 t2s 0 vdd 0 {b2}
et3 t3s 0 vdd 0 {b3}
et4 t4s 0 vdd 0 {b4}
et5 t5s 0 vdd 0 {b5}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k

* reset, then run from vss
vrst rsts 0 pwl(0 0 10n 0 10.2n {vdd} 200n {vdd} 200.2n 0)
vrun runs 0 pwl(0 0 250n 0 250.2n {vdd})
rrst rsts ramp_rst 1k
rrun runs ramp_run 1k

xramp trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run ramp ibias vddr vss ramp_gen

* a second generator held at mid-swing gives the charging current
xcopy trim0 trim1 trim2 trim3 trim4 trim5 vss ramp_run held ibiascopy vdd vss ramp_gen
vhold held 0 0.5
ibiascopy ibiascopy 0 10u
rcopyshunt ibiascopy 0 100meg

* load: one comparator and the ramp wire
cwire ramp 0 200f
xd1 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icbias cbias 0 10u
rcshunt cbias 0 100meg
vcol colsrc 0 0.8
rcol colsrc col 2k
ccol col 0 1p
vaz azs 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
raz azs az 1k
xcmp col ramp az stop cbias vdd vss comparator

.control
set num_threads=1
setcs column_lib = $ROOT/benches/lib
save v(ramp) v(vddr) i(vddramp) i(vhold)

* code 32
alterparam b5=1
reset
tran 0.5n 4.5u 0 2n
meas tran t15 when v(ramp)=0.15 td=250n
meas tran t85 when v(ramp)=0.85 td=250n
let slope = 700/((t85 - t15)*1e6)
set s32 = $&slope
meas tran icharge avg i(vhold) from=$&t15 to=$&t85
let current = icharge*1e6
let capacitance = icharge/(slope*1e3)*1e12
set current = $&current
set capacitance = $&capacitance
set slope_of = "v(ramp)"
set slope_from = 0.05
set slope_to = 0.95
set slope_step = 0.1
set slope_after = 250n
source $column_lib/slope_change.ngs
set change = $slope_change
meas tran iavg avg i(vddramp) from=2u to=3u
let power = -iavg*mean(v(vddr))*1e6
set power = $&power

* every code, slope over the 0.6 V calibration span; each run stops past 0.85 V, and a
* linear ramp needs no step below 10 ns (the same slopes to 5 digits as at 2 ns)
set trim_code = 0
set trim_slopes = ( )
while $trim_code < 64
  let bit_value = $trim_code
  foreach bit b0 b1 b2 b3 b4 b5
    let bit_level = bit_value - 2*floor(bit_value/2)
    alterparam $bit = $&bit_level
    let bit_value = floor(bit_value/2)
  end
  reset
  let run_stop = 0.25u + 0.85/((0.8 + $trim_code/160)*$s32*1e3)
  tran 0.5n $&run_stop 0 10n
  let t15 = -1
  let t75 = -1
  meas tran t15 when v(ramp)=0.15 td=250n
  meas tran t75 when v(ramp)=0.75 td=250n
  if t15 < 0 or t75 <= t15
    echo ramp.sp: no span crossing at trim code $trim_code
    quit 1
  end
  let slope = 600/((t75 - t15)*1e6)
  set trim_slopes = ( $trim_slopes $&slope )
  destroy $curplot
  let next_code = $trim_code + 1
  set trim_code = $&next_code
end
compose trim_slope values $trim_slopes
source $column_lib/trim_steps.ngs
let slope = trim_slope[0]
set s0 = $&slope
let slope = trim_slope[63]
set s63 = $&slope

let code = 63*(312.5 - $s0)/($s63 - $s0)
echo slope_k0_mv_us = $s0
echo slope_k32_mv_us = $s32
echo slope_k63_mv_us = $s63
echo slope_change_pct = $change
echo trim_step_low_pct = $step_low
echo trim_step_high_pct = $step_high
echo code_for_nominal = $&code
echo ramp_power_uw = $power
echo ramp_current_k32_ua = $current
echo ramp_capacitance_pf = $capacitance
.endc
.end
