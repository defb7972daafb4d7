phase margin of a loop with positive feedback
e1 n1 0 b 0 1000
r1 n1 n2 1k
c1 n2 0 159.155p
e2 n3 0 n2 0 1
r2 n3 a 1k
c2 a 0 15.9155p
vp a b dc 0 ac 0
ip 0 b dc 0 ac 0
rl b 0 10k
.control
setcs column_lib = $ROOT/benches/lib
alter @vp[acmag] = 1
ac dec 100 1k 10g
set tian_voltage_plot = $curplot
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 100 1k 10g
set tian_return = "v(a)"
set tian_drive = "v(b)"
set tian_current = "i(vp)"
source $column_lib/loop_margin.ngs
echo margin = $loop_margin
.endc
.end
