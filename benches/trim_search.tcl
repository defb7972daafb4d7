set here [file dirname [file normalize [info script]]]
foreach library {ngspice cds logic whole} {source [file join $here lib $library.tcl]}

# the trim search of cds alone, at the sensor current of the corner
lassign [cds::search whole::span_code] trim span_code codes
puts "ibias_scale = [whole::ibias_scale]"
puts "trim = $trim"
puts "span_code = [format %.2f $span_code]"
dict for {code span} $codes {
    puts "span at trim $code: [format %.2f $span]"
}
