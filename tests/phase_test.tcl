source [file join $::root benches lib phase.tcl]

proc even_edges {start step} {
    set times {}
    for {set k 0} {$k <= 16} {incr k} {lappend times [expr {$start + $k * $step}]}
    return $times
}

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test phase-figures-read "values come back in the order asked" -body {
    phase::figures "b = 2.5e-09\na              =  -1.0e-12 targ= 3\n" {a b}
} -result {-1.0e-12 2.5e-09}

test phase-figures-simulator "edge times from a simulator log" -body {
    phase::figures [read_case phase_ngspice.txt] {edge_ref edge_tap0}
} -result {1.148120e-08 1.210433e-08}

test phase-figures-failed-measure "a measure that failed is an error" -body {
    phase::figures [read_case phase_ngspice.txt] {edge_ref edge_tap1}
} -returnCodes error -result {no value for edge_tap1}

test phase-figures-garbled "a garbled value is an error" -body {
    phase::figures "edge_ref = 1.2e-0x9\n" edge_ref
} -returnCodes error -match glob -result {edge_ref is not a number*}

test phase-bracket-late "a late edge moves the low end up" -body {
    phase::next_bracket -0.6 0.6 12e-12
} -result {0.0 0.6}

test phase-bracket-early "an early edge moves the high end down" -body {
    phase::next_bracket -0.5 0.25 -3e-12
} -result {-0.5 -0.125}

test phase-bracket-empty "an empty bracket is an error" -body {
    phase::next_bracket 0.2 0.2 1e-12
} -returnCodes error -result {empty bracket 0.2 0.2}

test phase-bracket-missing "a missing error is an error" -body {
    phase::next_bracket -0.6 0.6 {}
} -returnCodes error -match glob -result {error is not a number*}

test phase-interpolate-line "zero of a straight line" -body {
    format %.4f [phase::interpolate -0.2 30e-12 0.2 -10e-12]
} -result 0.1000

test phase-interpolate-clamped "a zero beyond the bracket is clamped" -body {
    phase::interpolate -0.2 30e-12 0.2 20e-12
} -result 0.2

test phase-windows-order "windows open half a phase early" -body {
    set windows [phase::windows 10e-9]
    list [format %.4g [dict get $windows tap0]] [format %.4g [dict get $windows tapn7]] [dict size $windows]
} -result {1.031e-08 1.969e-08 16}

test phase-intervals-even "an even line gives 625 ps everywhere" -body {
    lsort -unique [lmap value [phase::intervals [even_edges 1e-9 625e-12]] {format %.1f [expr {$value * 1e12}]}]
} -result 625.0

test phase-intervals-count "sixteen edges are too few" -body {
    phase::intervals [lrange [even_edges 0 625e-12] 1 end]
} -returnCodes error -result {expected 17 edge times, got 16}

test phase-worst-even "no error on an even line" -body {
    format %.3f [expr {[phase::worst_error [phase::intervals [even_edges 0 625e-12]]] * 1e12}]
} -result 0.000

test phase-worst-long-first "a long interval first, then a short one" -body {
    set intervals [lrepeat 16 625e-12]
    lset intervals 3 700e-12
    lset intervals 9 560e-12
    format %.1f [expr {[phase::worst_error $intervals] * 1e12}]
} -result 75.0

test phase-worst-short-first "a short interval first, then a long one" -body {
    set intervals [lrepeat 16 625e-12]
    lset intervals 3 560e-12
    lset intervals 9 700e-12
    format %.1f [expr {[phase::worst_error $intervals] * 1e12}]
} -result 75.0

test phase-worst-sign "a short interval counts by its size" -body {
    set intervals [lrepeat 16 625e-12]
    lset intervals 0 525e-12
    format %.1f [expr {[phase::worst_error $intervals] * 1e12}]
} -result 100.0

test phase-worst-duty-wrap "a 50.5 % line input puts 94 ps on the wrap" -body {
    set step [expr {4.95e-9 / 8}]
    set times {}
    for {set k 0} {$k <= 8} {incr k} {lappend times [expr {$k * $step}]}
    for {set k 1} {$k <= 8} {incr k} {lappend times [expr {5.05e-9 + $k * $step}]}
    format %.1f [expr {[phase::worst_error [phase::intervals $times]] * 1e12}]
} -result 93.8

test phase-worst-garbled "a garbled interval is an error" -body {
    set intervals [lrepeat 16 625e-12]
    lset intervals 5 nan
    phase::worst_error $intervals
} -returnCodes error -match glob -result {interval is not a number*}
