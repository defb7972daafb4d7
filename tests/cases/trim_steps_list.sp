trim steps of a list of slopes
v1 a 0 1
r1 a 0 1k
.control
setcs column_lib = $ROOT/benches/lib
op
compose trim_slope values SLOPES
source $column_lib/trim_steps.ngs
echo step_low = $step_low
echo step_high = $step_high
.endc
.end
