# The pump's charge against tapn7's lateness with the line held at a list of controls,
# each for four windows from the state the last one left, on the deck of the lock search.
#
#   tclsh scripts/lock_sweep.tcl BENCH_FOLDER OUT_FOLDER START CONTROL...
#
# BENCH_FOLDER is a phase_spacing folder of `signoff sim ... --samples 0`.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib lock.tcl]

lassign $argv bench folder start
set controls [lrange $argv 3 end]
if {$start eq "" || ![llength $controls]} {
    puts stderr "usage: lock_sweep.tcl BENCH_FOLDER OUT_FOLDER START CONTROL..."
    exit 2
}
file mkdir $folder
set folder [file normalize $folder]
set bench [file normalize $bench]
set handle [open [file join $bench header.spice]]
set header [read $handle]
close $handle
if {![regexp -line {^\.param vdd=([0-9.]+)} $header -> vdd]} {error "no vdd in the header"}
set env(SIGNOFF_HEADER) [file join $bench header.spice]
set env(SIGNOFF_NETLIST) [file join $bench cells.spice]
set env(SIGNOFF_DIR) $folder

set channel [lock::start $folder sweep [lock::deck "pump transfer, held line" ""]]
lock::set_duty $channel 0.5 $vdd
lock::apply $channel $start
lock::begin $channel
for {set k 0} {$k < 3} {incr k} {lock::window $channel $start}
foreach control $controls {
    set windows {}
    for {set k 0} {$k < 4} {incr k} {lappend windows [lock::window $channel $control]}
    lassign [lock::held_point [lrange $windows end-1 end]] lateness charge
    puts [format "held %.5f V: lateness %.1f ps, charge %.0f aC" $control [expr {$lateness * 1e12}] [expr {$charge * 1e18}]]
}
lock::stop $channel
