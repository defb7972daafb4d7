set here [file dirname [file normalize [info script]]]
foreach library {ngspice cds logic lock whole} {source [file join $here lib $library.tcl]}

# 150 mV on col, searched from the photodiode drop that gives it at tt
set target_mv 150
set first_drop 0.38

# trim search on the calibration span
lassign [whole::staged trim_search {cds::search whole::span_code}] trim span_code
puts "trim = $trim"
puts "span_code = [format %.2f $span_code]"

# loop lock alone, then the drop on the pixel and column line alone
set control [whole::lock]
set image [whole::logic_image]
lassign [whole::staged drop_search {cds::drop_search [list whole::settle_step $image] $target_mv $first_drop 4}] drop settled
puts "step_drop = [format %.4f $drop]"

# the whole column from the locked control pair
set row [whole::finish_row [whole::start_row step $trim $control $drop $image $whole::row_stop]]

puts "code = [dict get $row code]"
puts "ideal_code = [format %.2f [dict get $row ideal]]"
puts "step_mv = [format %.3f [dict get $row step_mv]]"
puts "code_error_lsb = [format %.3f [cds::worst_error [list [list [dict get $row code] [dict get $row ideal]]]]]"
puts "row_start_offset_ps = [format %.1f [dict get $row start_offset_ps]]"
puts "row_end_offset_ps = [format %.1f [dict get $row end_offset_ps]]"

set faults [whole::row_faults $row $target_mv]
if {[llength $faults]} {
    puts stderr [join $faults \n]
    exit 1
}
