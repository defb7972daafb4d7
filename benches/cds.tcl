set here [file dirname [file normalize [info script]]]
foreach library {ngspice cds logic whole} {source [file join $here lib $library.tcl]}

# photodiode charge for a step near 150 mV on col
set step_drop 0.38

# trim search on the calibration span
lassign [cds::search whole::span_code] trim span_code
puts "trim = $trim"
puts "span_code = [format %.2f $span_code]"

# loop lock alone, then the whole column from the locked control pair
set control [whole::lock]
set image [whole::logic_image]
set row [whole::finish_row [whole::start_row step $trim $control $step_drop $image 4.4e-6]]

puts "code = [dict get $row code]"
puts "ideal_code = [format %.2f [dict get $row ideal]]"
puts "step_mv = [format %.3f [dict get $row step_mv]]"
puts "code_error_lsb = [format %.3f [cds::worst_error [list [list [dict get $row code] [dict get $row ideal]]]]]"
