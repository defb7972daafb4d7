source [file join $::root benches lib cds.tcl]

# model converter: slope in proportion to the trim current, span code 3072 at gain 1
proc span_model {gain trim} {
    return [expr {3072.0 * $gain / (0.8 + 0.00625 * $trim) }]
}

test cds-pair-known {a 150 mV step is 768 LSB, 480 ns later} -body {
    format %.3f [cds::pair_code 100e-9 260e-9 500e-9 1140e-9]
} -result 768.000

test cds-pair-sign {swapping the conversions negates the code} -body {
    format %.3f [cds::pair_code 500e-9 1140e-9 100e-9 260e-9]
} -result -768.000

test cds-pair-order {a stop ahead of its start is refused} -body {
    cds::pair_code 100e-9 50e-9 500e-9 1140e-9
} -returnCodes error -match glob -result {*before*}

test cds-pair-garbled {a missing crossing is refused} -body {
    cds::pair_code 100e-9 {} 500e-9 1140e-9
} -returnCodes error -match glob -result {*not a number*}

test cds-search-nominal {a nominal ramp searches to 32} -body {
    lindex [cds::search {span_model 1.0}] 0
} -result 32

test cds-search-slow {a ramp 10 % slow needs a higher trim} -body {
    lassign [cds::search {span_model 1.1}] trim code
    list $trim [expr {$code >= 3072 && $code < 3072 * (1 + 0.00625 / 1.1)}]
} -result {48 1}

test cds-search-fast {a ramp 10 % fast needs a lower trim} -body {
    lindex [cds::search {span_model 0.9}] 0
} -result 16

test cds-search-plain {the last code at or above the target stands, though the next is nearer} -body {
    # trim 40 gives 3085.2 and trim 41 gives 3066.9
    lindex [cds::search {span_model 1.0545}] 0
} -result 40

test cds-search-runs {six conversions, one a bit} -body {
    dict size [lindex [cds::search {span_model 1.0545}] 2]
} -result 6

test cds-search-bottom {a ramp too fast for the range ends at 0, with its own span code} -body {
    lassign [cds::search {span_model 0.7}] trim code
    list $trim [format %.1f $code]
} -result {0 2688.0}

test cds-search-garbled {a span code that is not a number is refused} -body {
    cds::search {apply {{trim} {return nan}}}
} -returnCodes error -match glob -result {*not a number*}

test cds-search-edge {a ramp too slow for the range ends at 63} -body {
    lindex [cds::search {span_model 1.6}] 0
} -result 63

test cds-code-positive {bits to a positive code} -body {
    cds::code_from_bits {0 0 0 0 0 0 0 0 1 1 0 0 0}
} -result 768

test cds-code-full {saturated code} -body {
    cds::code_from_bits {1 1 1 1 1 1 1 1 1 1 1 1 0}
} -result 4095

test cds-code-negative {sign bit set} -body {
    cds::code_from_bits {1 1 1 1 1 1 1 1 1 1 1 1 1}
} -result -1

test cds-code-short {a missing bit is refused} -body {
    cds::code_from_bits {0 1 0}
} -returnCodes error -match glob -result {*13 code bits*}

test cds-ideal-known {150 mV down is 768 LSB} -body {
    format %.2f [cds::ideal_code 1.1 0.95]
} -result 768.00

test cds-ideal-sign {a column that rises gives a negative code} -body {
    format %.2f [cds::ideal_code 0.95 1.1]
} -result -768.00

test cds-worst-order {the worst is found in either order} -body {
    list [cds::worst_error {{770 768.0} {760 768.0}}] [cds::worst_error {{760 768.0} {770 768.0}}]
} -result {8.0 8.0}

test cds-worst-empty {no conversions is an error} -body {
    cds::worst_error {}
} -returnCodes error -match glob -result {*no conversions*}

test cds-code-unknown {an unknown bit between the thresholds is refused} -body {
    cds::code_from_bits {0 0 0 0 0 0 0 0 x 1 0 0 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

# pixel model: a transfer gain below one and a little compression
proc pixel_step {gain drop} {
    return [expr {$gain * 1000 * $drop * (1 - 0.3 * $drop)}]
}

proc garbled_step {drop} {return "nan"}

test cds-drop-linear {a linear pixel is met in the second run, and the search stops there} -body {
    set ::drop_runs 0
    lassign [cds::drop_search {apply {{drop} {incr ::drop_runs; expr {400.0 * $drop}}}} 150 0.38 4] drop step
    list [format %.4f $drop] [format %.3f $step] $::drop_runs
} -result {0.3750 150.000 2}

test cds-drop-compressed {a compressing pixel is met within 0.01 mV in four runs} -body {
    lassign [cds::drop_search {pixel_step 0.5} 150 0.38 4] drop step
    list [format %.3f $drop] [expr {abs($step - 150) < 0.01}]
} -result {0.333 1}

test cds-drop-weak {a pixel of lower gain needs a larger drop and more runs} -body {
    lassign [cds::drop_search {pixel_step 0.3} 150 0.38 6] drop step
    list [format %.3f $drop] [expr {abs($step - 150) < 0.01}]
} -result {0.613 1}

test cds-drop-nearest {the run nearest the target is kept, whichever side it lies} -body {
    set low [cds::drop_search {apply {{drop} {expr {$drop < 0.201 ? 148.0 : 160.0}}}} 150 0.2 2]
    set high [cds::drop_search {apply {{drop} {expr {$drop < 0.201 ? 140.0 : 151.0}}}} 150 0.2 2]
    list [lindex $low 1] [lindex $high 1]
} -result {148.0 151.0}

test cds-drop-garbled {a step that is not a number fails} -body {
    cds::drop_search garbled_step 150 0.38 4
} -returnCodes error -match glob -result {*not a number*}

test cds-drop-none {a pixel that gives no step fails} -body {
    cds::drop_search {apply {{drop} {expr {0.0}}}} 150 0.38 4
} -returnCodes error -match glob -result {no step*}
