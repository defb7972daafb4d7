slope windows of a two-slope ramp
* 300 V/s to 0.5 V, then 303 V/s; the change is 1 % of the mean
v1 a 0 pwl(0 0 1m 0 2.66667m 0.5 4.31683m 1.0)
r1 a 0 1k
.control
setcs column_lib = $ROOT/benches/lib
tran 1u 4.5m
set slope_of = "v(SIGNAL)"
set slope_from = 0.1
set slope_to = 0.9
set slope_step = 0.1
set slope_after = 0
source $column_lib/slope_change.ngs
echo slope_change = $slope_change
echo slope_low = $extreme_low
echo slope_high = $extreme_high
.endc
.end
