phase margin of two known loops, worst kept
* loop a: -1000, poles at 1 MHz and 10 MHz, loaded by 10 kohm, so 909 at dc
ea na1 0 ba 0 -1000
ra1 na1 na2 1k
ca1 na2 0 159.155p
ea2 na3 0 na2 0 1
ra2 na3 aa 1k
ca2 aa 0 15.9155p
vpa aa ba dc 0 ac 0
ipa 0 ba dc 0 ac 0
rla ba 0 10k
* loop b: -100, poles at 1 MHz and 100 MHz, loaded by 1 Mohm
eb nb1 0 bb 0 -100
rb1 nb1 nb2 1k
cb1 nb2 0 159.155p
eb2 nb3 0 nb2 0 1
rb2 nb3 ab 1k
cb2 ab 0 1.59155p
vpb ab bb dc 0 ac 0
ipb 0 bb dc 0 ac 0
rlb bb 0 1meg
.control
setcs column_lib = $ROOT/benches/lib
set extreme_low = 1e30
set extreme_high = -1e30
foreach loop ORDER
  alter @vp{$loop}[acmag] = 1
  alter @ip{$loop}[acmag] = 0
  ac dec 100 1k 10g
  set tian_voltage_plot = $curplot
  alter @vp{$loop}[acmag] = 0
  alter @ip{$loop}[acmag] = 1
  ac dec 100 1k 10g
  alter @ip{$loop}[acmag] = 0
  set tian_return = "v(a{$loop})"
  set tian_drive = "v(b{$loop})"
  set tian_current = "i(vp{$loop})"
  source $column_lib/loop_margin.ngs
  echo margin_{$loop} = $loop_margin
  echo dc_db_{$loop} = $loop_dc_db
  set extreme_value = $loop_margin
  source $column_lib/extremes.ngs
end
echo worst_margin = $extreme_low
.endc
.end
