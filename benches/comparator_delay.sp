comparator delay from the ideal crossing over pixel levels 0.4 to 1.2 V

.param level=0.8
vdd vdd 0 {vdd}
vss vss 0 0

* reference diode and sensor bias
xd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 10u
rshunt ibias 0 100meg

* column auto-zeroed at a 1.2 V reset level, then stepped to the pixel level
vcol colsrc 0 pwl(0 1.2 700n 1.2 701n {level})
rcol colsrc col 2k
ccol col 0 1p

* bench ramp at 312.5 mV/us: pedestal, reset conversion from 460 ns, signal conversion from 1 us
vramp rampsrc 0 pwl(0 0 160n 0.05 440n 0.05 441n 0 460n 0 780n 0.1 781n 0 1000n 0 4.2u 1.0)
rramp rampsrc ramp 500
cramp ramp 0 200f

* auto-zero for 40 counts
vaz azsrc 0 pwl(0 {vdd} 400n {vdd} 400.2n 0)
raz azsrc az 1k

x1 col ramp az stop ibias vdd vss comparator
cstop stop 0 5f

.control
set num_threads=1
setcs column_lib = $ROOT/benches/lib
save v(col) v(ramp) v(stop)
set extreme_low = 1e30
set extreme_high = -1e30

foreach col_level 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alterparam level = $col_level
  reset
  tran 0.05n 4u 0 0.5n

  meas tran ramp_az find v(ramp) at=400.2n
  meas tran col_az find v(col) at=400.2n
  meas tran stop_before find v(stop) at=998n
  let residue = (v(ramp) - ramp_az) - (col_az - v(col))
  meas tran t_ideal when residue=0 rise=1 td=1000n
  meas tran t_stop when v(stop)=0.9 rise=1 td=1000n
  if stop_before > 0.9
    echo stop was high before the conversion at $col_level V
    let t_stop = 0
  end
  let delay = t_stop - t_ideal
  echo delay at $col_level V: $&delay s
  set extreme_value = $&delay
  source $column_lib/extremes.ngs
end

let spread = ($extreme_high - $extreme_low)*1e12
let shortest = $extreme_low*1e9
let longest = $extreme_high*1e9
echo delay_min_ns = $&shortest
echo delay_max_ns = $&longest
echo spread_ps = $&spread
.endc
.end
