namespace eval cds {
    variable lsb_volts 195.3125e-6
    variable lsb_seconds 625e-12
    variable span_target 3072
    variable trim_bits 6
}

# code of one CDS pair from the ramp starts and the comparator stops, in LSB
proc cds::pair_code {reset_start reset_stop signal_start signal_stop} {
    variable lsb_seconds
    foreach time [list $reset_start $reset_stop $signal_start $signal_stop] {
        if {![string is double -strict $time]} {error "crossing time '$time' is not a number"}
    }
    if {$reset_stop <= $reset_start || $signal_stop <= $signal_start} {
        error "a stop comes before its ramp start"
    }
    return [expr {(($signal_stop - $signal_start) - ($reset_stop - $reset_start)) / $lsb_seconds}]
}

# trim search: most significant bit first, keep a bit while the span code stays at or
# above the target; convert is a command prefix taking a trim code and returning the
# span code (a missing stop as a large code)
proc cds::search {convert} {
    variable span_target
    variable trim_bits
    set trim 0
    set codes [dict create]
    for {set bit [expr {$trim_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$trim | (1 << $bit)}]
        set code [{*}$convert $trial]
        if {![string is double -strict $code] || [regexp -nocase {nan|inf} $code]} {error "span code '$code' at trim $trial is not a number"}
        dict set codes $trial $code
        if {$code >= $span_target} {set trim $trial}
    }

    # a ramp too fast for every bit ends at code 0, which no trial converted
    if {![dict exists $codes $trim]} {
        dict set codes $trim [{*}$convert $trim]
    }
    return [list $trim [dict get $codes $trim] $codes]
}

# 13-bit two's complement code from its bits, least significant first
proc cds::code_from_bits {bits} {
    if {[llength $bits] != 13} {error "expected 13 code bits, got [llength $bits]"}
    set code 0
    set weight 1
    foreach bit $bits {
        if {$bit ni {0 1}} {error "code bit '$bit' is not 0 or 1"}
        incr code [expr {$bit * $weight}]
        set weight [expr {$weight * 2}]
    }
    if {$code >= 4096} {incr code -8192}
    return $code
}

# ideal CDS code of the column's own settled step
proc cds::ideal_code {reset_level signal_level} {
    variable lsb_volts
    foreach level [list $reset_level $signal_level] {
        if {![string is double -strict $level]} {error "column level '$level' is not a number"}
    }
    return [expr {($reset_level - $signal_level) / $lsb_volts}]
}

# worst magnitude of code against ideal over a list of {code ideal} pairs
proc cds::worst_error {pairs} {
    if {![llength $pairs]} {error "no conversions to judge"}
    set worst 0.0
    foreach pair $pairs {
        lassign $pair code ideal
        set error [expr {abs($code - $ideal)}]
        if {$error > $worst} {set worst $error}
    }
    return $worst
}

# Photodiode drop for a target step: a proportional first move, then secant
# steps, count runs at most; measure is a command prefix taking a drop and
# returning the step. Returns the run nearest the target as {drop step}.
proc cds::drop_search {measure target first count} {
    if {$count < 2} {error "a drop search needs two runs at least"}
    set runs {}
    set drop $first
    for {set run 0} {$run < $count} {incr run} {
        set step [{*}$measure $drop]
        if {![string is double -strict $step] || [regexp -nocase {nan|inf} $step]} {
            error "step '$step' at drop $drop is not a number"
        }
        lappend runs [list $drop $step]
        if {$run == $count - 1} break
        if {$run == 0} {
            if {$step <= 0} {error "no step at drop $drop"}
            set drop [expr {$drop * $target / $step}]
        } else {
            lassign [lindex $runs end-1] previous_drop previous_step
            if {$step == $previous_step} {error "the step does not move between drops $previous_drop and $drop"}
            set drop [expr {$drop + ($target - $step) * ($drop - $previous_drop) / ($step - $previous_step)}]
        }
        if {$drop <= 0} {error "the search left the photodiode's range at drop $drop"}
        if {abs($drop - [lindex $runs end 0]) < 1e-6} break
    }
    set best [lindex $runs 0]
    foreach run $runs {
        if {abs([lindex $run 1] - $target) < abs([lindex $best 1] - $target)} {set best $run}
    }
    return $best
}
