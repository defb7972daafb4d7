# haytap_logic in Icarus, reset with unknown inputs, then a row and a second reset
source benches/lib/logic.tcl

set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic/tests"}]
set sources {rtl/haytap_logic.sv rtl/haytap_ctrl.sv rtl/column_back.sv tests/logic/reset_tb.sv}
set image [logic::compile $dir/reset_tb.vvp reset_tb $sources]
set text [logic::simulate $image]

set handle [open $dir/reset_tb.log w]
puts $handle $text
close $handle

if {[string match *timeout* $text]} {error "reset test timed out"}
puts "reset_samples = [logic::figure $text samples]"
puts "unknown_outputs = [logic::figure $text unknown_outputs]"
