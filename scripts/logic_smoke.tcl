#!/usr/bin/env tclsh
# usage: tclsh scripts/logic_smoke.tcl ?WORKDIR?
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/lib/logic.tcl

set work [file normalize [expr {$argc ? [lindex $argv 0] : "$root/build/work/logic"}]]
file mkdir $work
set pdk $::env(PDK_ROOT)/sky130A
set vdd 1.8

set tied {}
foreach port [lrange $logic::inputs 3 end] {
    if {$port ne "trim_load"} {lappend tied "v_$port $port vss 0"}
}

# code read while code_valid falls, bit 12 is the sign
set code_measures {}
set code_terms {}
for {set bit 0} {$bit < 13} {incr bit} {
    lappend code_measures "meas tran code_bit$bit find v(code$bit) when v(code_valid)=0.9 fall=1"
    set weight [expr {$bit == 12 ? -4096 : 1 << $bit}]
    lappend code_terms "(code_bit$bit gt 0.9) * $weight"
}

# the co-simulation names its image relative to the deck
file copy -force $root/build/logic/haytap_logic.vvp $work/haytap_logic.vvp

set deck [open $work/smoke.sp w]
puts $deck "haytap_logic co-simulation smoke run
.lib $pdk/libs.tech/combined/sky130.lib.spice tt
.include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
[logic::wrapper $vdd $work/haytap_logic.vvp]

vsupply vdd 0 $vdd
vground vss 0 0
vclock ref_source vss pulse(0 $vdd 2.5n 100p 100p 4.9n 10n)
rclock ref_source ref 200
cclock ref vss 30f
vreset rst_n vss pwl(0 0 50n 0 50.1n $vdd)
vrow row_start vss pwl(0 0 4.2u 0 4.2001u $vdd)
vload trim_load vss 0
[join $tied \n]
xlogic [logic::ports] haytap_logic
[join [lmap port $logic::buffered {format "c_$port $port vss 5f"}] \n]

.control
set num_threads=1
save ref start ready az pix_rst pix_tx ramp_rst ramp_run arm clr load_en code_valid [join [logic::bus code 13]]
tran 100p 8.3u
meas tran start_rise when v(start)=0.9 rise=1
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran az_rise when v(az)=0.9 rise=1
meas tran az_fall when v(az)=0.9 fall=1
meas tran pix_rst_fall when v(pix_rst)=0.9 fall=1
meas tran arm_rise when v(arm)=0.9 rise=1
meas tran arm_fall when v(arm)=0.9 fall=1
meas tran pix_tx_rise when v(pix_tx)=0.9 rise=1
meas tran arm2_rise when v(arm)=0.9 rise=2
meas tran arm2_fall when v(arm)=0.9 fall=2
meas tran valid_rise when v(code_valid)=0.9 rise=1
[join $code_measures \n]
let code = [join $code_terms { + }]
let reset_window = (arm_fall - arm_rise) / 10n
let signal_window = (arm2_fall - arm2_rise) / 10n
print reset_window signal_window code
.endc
.end"
close $deck

cd $work
exec ngspice -b smoke.sp >& smoke.log
puts [exec grep -E {^(start_rise|ready_rise|az_|pix_|arm|valid|reset_window|signal_window|code =)} smoke.log]
