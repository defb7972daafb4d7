set here [file dirname [file normalize [info script]]]
foreach library {ngspice cds logic lock whole} {source [file join $here lib $library.tcl]}

# the bright row 153 mV on col, 783 LSB, off the 16-LSB grid
set target_mv 153
set first_drop 0.387

# trim search and lock, the bright drop on the pixel and column line alone
lassign [whole::staged trim_search {cds::search whole::span_code}] trim span_code
puts "trim = $trim"
set control [whole::lock]
set image [whole::logic_image]
lassign [whole::staged drop_search {cds::drop_search [list whole::settle_step $image] $target_mv $first_drop 4}] drop settled
puts "step_drop = [format %.4f $drop]"

# a dark row and a bright row side by side
set dark_job [whole::start_row dark $trim $control 0 $image $whole::row_stop]
set bright_job [whole::start_row bright $trim $control $drop $image $whole::row_stop]
set dark [whole::finish_row $dark_job]
set bright [whole::finish_row $bright_job]

set pairs {}
foreach {name row} [list dark $dark bright $bright] {
    puts "${name}_code = [dict get $row code]"
    puts "${name}_ideal_code = [format %.2f [dict get $row ideal]]"
    puts "${name}_step_mv = [format %.3f [dict get $row step_mv]]"
    lappend pairs [list [dict get $row code] [dict get $row ideal]]
}
puts "worst_error_lsb = [format %.3f [cds::worst_error $pairs]]"
puts "power_mw = [format %.4f [dict get $dark power_mw]]"
set worst [whole::worst_start [list $dark $bright]]
puts "row_start_offset_ps = [format %.1f [dict get $worst start_offset_ps]]"
puts "row_end_offset_ps = [format %.1f [dict get $bright end_offset_ps]]"

set faults [list {*}[whole::row_faults $dark] {*}[whole::row_faults $bright $target_mv]]
if {[llength $faults]} {
    puts stderr [join $faults \n]
    exit 1
}
