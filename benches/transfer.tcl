set here [file dirname [file normalize [info script]]]
foreach library {ngspice cds logic whole} {source [file join $here lib $library.tcl]}

# photodiode charge for a step near 153 mV on col, 783 LSB, off the 16-LSB grid
set step_drop 0.387

# trim search, lock, then a dark row and a bright row side by side
lassign [cds::search whole::span_code] trim span_code
puts "trim = $trim"
set control [whole::lock]
set image [whole::logic_image]
set dark_job [whole::start_row dark $trim $control 0 $image 4.4e-6]
set bright_job [whole::start_row bright $trim $control $step_drop $image 4.4e-6]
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
