# run a case deck from tests/cases through ngspice and return its "name = number" lines
proc run_case {name substitutions} {
    set handle [open [file join $::root tests cases $name]]
    set deck [string map [list {$ROOT} $::root {*}$substitutions] [read $handle]]
    close $handle
    set folder [file join $::root build tests column]
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $name"
    }
    if {[regexp -line {^Error.*$} $output line]} {
        error "$name: $line"
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {error "$name: $key is not a number"}
        dict set figures $key $value
    }
    if {![dict size $figures]} {error "$name printed no figure"}
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# expected margin of -gain/((1 + s/p1)(1 + s/p2)), found by bisection on the crossing
proc expected_margin {gain p1 p2} {
    set low 1e3
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        set magnitude [expr {$gain/sqrt((1 + ($middle/$p1)**2)*(1 + ($middle/$p2)**2))}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    expr {180 - (atan($middle/$p1) + atan($middle/$p2))*180/acos(-1)}
}

# slope change
test slope_change_two_slopes "300 then 303 V/s gives 1 % of the mean" -body {
    set figures [run_case slope_windows.sp {SIGNAL a}]
    list [near [dict get $figures slope_change] 0.995 0.005] \
        [near [dict get $figures slope_low] 300 0.05] [near [dict get $figures slope_high] 303 0.05]
} -result {1 1 1}

test slope_change_missing_signal "a node that does not exist gives no figure" -body {
    run_case slope_windows.sp {SIGNAL missing}
} -returnCodes error -match glob -result *

# trim steps, in percent of the middle code's slope
test trim_steps_fall_first "a fall before the largest rise" -body {
    set figures [run_case trim_steps_list.sp {SLOPES {100 101 102 99 104}}]
    list [near [dict get $figures step_low] -2.941 0.001] [near [dict get $figures step_high] 4.902 0.001]
} -result {1 1}

test trim_steps_rise_first "the largest rise before a fall" -body {
    set figures [run_case trim_steps_list.sp {SLOPES {100 105 106 103}}]
    list [near [dict get $figures step_low] -2.830 0.001] [near [dict get $figures step_high] 4.717 0.001]
} -result {1 1}

test trim_steps_even "equal steps of 0.625 % about the middle code" -body {
    set slopes {}
    for {set code 0} {$code < 64} {incr code} {lappend slopes [expr {250 + 1.953125 * $code}]}
    set figures [run_case trim_steps_list.sp [list SLOPES $slopes]]
    list [near [dict get $figures step_low] 0.625 1e-4] [near [dict get $figures step_high] 0.625 1e-4]
} -result {1 1}

test trim_steps_missing "no slopes give no figure" -body {
    run_case trim_steps_list.sp {SLOPES {}}
} -returnCodes error -match glob -result *

test trim_steps_zero_slope "a code with no slope gives no figure" -body {
    run_case trim_steps_list.sp {SLOPES {100 0 102}}
} -returnCodes error -match glob -result *

# noise bandwidth
test noise_bandwidth_single_pole "a 1 kHz pole has pi/2 kHz" -body {
    set figures [run_case bandwidth_rc.sp {SIGNAL b}]
    near [dict get $figures noise_bandwidth] [expr {acos(-1)/2*1000}] 5
} -result 1

test noise_bandwidth_missing_signal "a node that does not exist gives no figure" -body {
    run_case bandwidth_rc.sp {SIGNAL missing}
} -returnCodes error -match glob -result *

# noise referred through a differential gain
set rc_noise [expr {sqrt(4*1.380649e-23*300.15*1e3*1e6*(atan(1000.0) - atan(0.01)))}]

test referred_noise_rc "a 1 kohm resistor behind a 1 MHz pole, gain 7 and -3 to the two outputs" -body {
    set figures [run_case referred_rc.sp {GAIN_PLUS 7 GAIN_MINUS -3 PLUS p MINUS m SOURCE vin}]
    list [near [dict get $figures referred_noise] $rc_noise 0.02e-6] \
        [near [dict get $figures referred_gain] 10 0.01] \
        [near [dict get $figures referred_bandwidth] [expr {acos(-1)/2*1e6}] 0.02e6]
} -result {1 1 1}

test referred_noise_swapped "swapped outputs give the same magnitudes" -body {
    set figures [run_case referred_rc.sp {GAIN_PLUS 7 GAIN_MINUS -3 PLUS m MINUS p SOURCE vin}]
    list [near [dict get $figures referred_noise] $rc_noise 0.02e-6] [near [dict get $figures referred_gain] 10 0.01]
} -result {1 1}

test referred_noise_output_resistor "white noise added after the gain is divided by the gain at 10 kHz" -body {
    set figures [run_case referred_rc.sp {GAIN_PLUS 7 GAIN_MINUS -3 PLUS pout MINUS m SOURCE vin}]
    set output [expr {4*1.380649e-23*300.15*1e3*(1e9 - 1e4)}]
    near [dict get $figures referred_noise] [expr {sqrt($rc_noise**2 + $output/100)}] 0.1e-6
} -result 1

test referred_noise_missing_node "an output that does not exist gives no figure" -body {
    run_case referred_rc.sp {GAIN_PLUS 7 GAIN_MINUS -3 PLUS missing MINUS m SOURCE vin}
} -returnCodes error -match glob -result *

test referred_noise_missing_source "a source that does not exist gives no figure" -body {
    run_case referred_rc.sp {GAIN_PLUS 7 GAIN_MINUS -3 PLUS p MINUS m SOURCE vmissing}
} -returnCodes error -match glob -result *

# loop margin and worst of two loops
set margin_a [expected_margin [expr {1000*10.0/11}] 1e6 11e6]
set margin_b [expected_margin [expr {100*1e6/(1e6 + 1e3)}] 1e6 [expr {1/(2*acos(-1)*1e3*1e6/(1e6 + 1e3)*1.59155e-12)}]]

test loop_margin_known_loops "two-pole loops against their analytic margins" -body {
    set figures [run_case loop_two_loops.sp {ORDER {a b}}]
    list [near [dict get $figures margin_a] $margin_a 0.1] [near [dict get $figures margin_b] $margin_b 0.1] \
        [near [dict get $figures dc_db_a] 59.172 0.01]
} -result {1 1 1}

test loop_margin_worst_first "the smaller margin is kept when it comes first" -body {
    set figures [run_case loop_two_loops.sp {ORDER {a b}}]
    near [dict get $figures worst_margin] $margin_a 0.1
} -result 1

test loop_margin_worst_last "the smaller margin is kept when it comes last" -body {
    set figures [run_case loop_two_loops.sp {ORDER {b a}}]
    near [dict get $figures worst_margin] $margin_a 0.1
} -result 1

test loop_margin_positive_feedback "a loop that adds at dc is reported as -180" -body {
    dict get [run_case loop_positive.sp {}] margin
} -result -180

test loop_margin_missing_probe "a probe that does not exist gives no figure" -body {
    run_case loop_two_loops.sp {ORDER {a c}}
} -returnCodes error -match glob -result *

# lowest and highest, as used for worst resistance and delay spread
test extremes_rising "values in rising order" -body {
    set figures [run_case extremes_list.sp {VALUES {2.5 3.75 8.8}}]
    list [dict get $figures lowest] [dict get $figures highest]
} -result {2.5 8.8}

test extremes_falling "values in falling order" -body {
    set figures [run_case extremes_list.sp {VALUES {8.8 3.75 2.5}}]
    list [dict get $figures lowest] [dict get $figures highest]
} -result {2.5 8.8}

test extremes_negative "negative values, as delays before the ideal crossing" -body {
    set figures [run_case extremes_list.sp {VALUES {-1e-9 -3e-9 -2e-9}}]
    list [expr {[dict get $figures lowest] == -3e-9}] [expr {[dict get $figures highest] == -1e-9}]
} -result {1 1}
