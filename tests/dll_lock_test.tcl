# feedback wave whose rising edges sit the given errors (s) after each reference edge
proc feedback_wave {errors} {
    set points {0 0}
    set k 0
    foreach error $errors {
        set cross [expr {10.05e-9 + $k * 10e-9 + $error}]
        lappend points [expr {$cross - 50e-12}] 0 [expr {$cross + 50e-12}] 1.8
        lappend points [expr {$cross + 5e-9}] 1.8 [expr {$cross + 5.1e-9}] 0
        incr k
    }
    return [join $points " "]
}

proc decay {first final gain count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$final + ($first - $final) * (1.0 - $gain) ** $k}]
    }
    return $errors
}

proc lock_case {errors {edges {}}} {
    if {$edges eq {}} {set edges [llength $errors]}
    set handle [open [file join $::root tests cases lock_edges.sp]]
    set deck [string map [list {$ROOT} $::root FB_WAVE [feedback_wave $errors] \
        END_TIME [expr {($edges + 2) * 10e-9}] EDGES $edges \
        SETTLED [expr {($edges - 10) * 10e-9}]] [read $handle]]
    close $handle
    set folder [file join $::root build tests dll]
    file mkdir $folder
    set path [file join $folder lock_edges.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on lock_edges.sp"
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {![string is double -strict $value]} {error "$key is not a number"}
        dict set figures $key $value
    }
    if {![dict size $figures]} {error "lock_edges.sp printed no figure"}
    return $figures
}

proc rounded {figures} {
    lmap {key value} $figures {format %s=%.3g $key $value}
}

test lock-decay-early {an approach from 400 ps early that settles 12 ps early} -body {
    rounded [lock_case [decay -400e-12 -12e-12 0.25 40]]
} -result {worst_ps=12.1 last_miss_ns=100 gain=0.25}

test lock-decay-late {the mirror approach from the late side gives the same figures} -body {
    rounded [lock_case [decay 400e-12 12e-12 0.25 40]]
} -result {worst_ps=12.1 last_miss_ns=100 gain=0.25}

test lock-gain-fast {a gain of 0.6 is read as 0.6, not half or double} -body {
    format %.2f [dict get [lock_case [decay -400e-12 -5e-12 0.6 30]] gain]
} -result 0.60

test lock-worst-order {the largest settled error wins in either order} -body {
    set base [decay -400e-12 -5e-12 0.5 40]
    set one [lreplace $base 33 33 25e-12]
    set one [lreplace $one 36 36 -31e-12]
    set two [lreplace $base 33 33 -31e-12]
    set two [lreplace $two 36 36 25e-12]
    list [format %.1f [dict get [lock_case $one] worst_ps]] [format %.1f [dict get [lock_case $two] worst_ps]]
} -result {31.0 31.0}

test lock-edges-missing {a feedback that stops is an error, not a small error} -body {
    lock_case [lrange [decay -400e-12 -5e-12 0.5 40] 0 19] 40
} -returnCodes error -match glob -result {*no figure*}
