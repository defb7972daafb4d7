namespace eval phase {
    variable period 10e-9
    variable phases 16
    variable edges {ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7}
}

proc phase::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# pick "name = value" lines out of simulator output
proc phase::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name in $names} {dict set found $name $value}
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value for $name"
        }
        lappend result [number [dict get $found $name] $name]
    }
    return $result
}

proc phase::next_bracket {low high error} {
    number $low low
    number $high high
    number $error error
    if {$low >= $high} {
        error "empty bracket $low $high"
    }
    set middle [expr {($low + $high) / 2.0}]

    # a late edge means the line is slow, so the answer lies above the middle
    if {$error > 0} {
        return [list $middle $high]
    }
    return [list $low $middle]
}

# straight line through the bracket ends, clamped to the bracket
proc phase::interpolate {low low_error high high_error} {
    foreach value [list $low $low_error $high $high_error] {number $value bracket}
    if {$low_error == $high_error} {
        return [expr {($low + $high) / 2.0}]
    }
    set control [expr {$low - $low_error * ($high - $low) / ($high_error - $low_error)}]
    return [expr {min($high, max($low, $control))}]
}

# earliest time each edge may be taken, half an interval ahead of its ideal instant
proc phase::windows {reference} {
    variable period
    variable phases
    variable edges
    number $reference reference
    set step [expr {$period / $phases}]
    set result {}
    set k 0
    foreach name [lrange $edges 1 end] {
        incr k
        dict set result $name [expr {$reference + ($k - 0.5) * $step}]
    }
    return $result
}

proc phase::intervals {times} {
    variable phases
    if {[llength $times] != $phases + 1} {
        error "expected [expr {$phases + 1}] edge times, got [llength $times]"
    }
    set result {}
    set previous [number [lindex $times 0] "edge time"]
    foreach time [lrange $times 1 end] {
        number $time "edge time"
        lappend result [expr {$time - $previous}]
        set previous $time
    }
    return $result
}

proc phase::worst_error {intervals} {
    variable period
    variable phases
    if {[llength $intervals] != $phases} {
        error "expected $phases intervals, got [llength $intervals]"
    }
    set nominal [expr {$period / $phases}]
    set worst 0.0
    foreach interval $intervals {
        number $interval interval
        set worst [expr {max($worst, abs($interval - $nominal))}]
    }
    return $worst
}
