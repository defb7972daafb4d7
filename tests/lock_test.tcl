source [file join $::root benches lib lock.tcl]

test lock-secant-line "zero of a straight line of charge" -body {
    format %.4f [lock::secant 0.0 -2e-14 0.3 4e-14]
} -result 0.1000

test lock-secant-order "the same zero with the points swapped" -body {
    format %.4f [lock::secant 0.3 4e-14 0.0 -2e-14]
} -result 0.1000

test lock-secant-flat "equal charges give no slope" -body {
    lock::secant 0.1 1e-16 0.2 1e-16
} -returnCodes error -match glob -result {equal charges*}

test lock-secant-garbled "a garbled charge is an error" -body {
    lock::secant 0.1 1e-16 0.2 nan
} -returnCodes error -match glob -result {secant point is not a number*}

test lock-falsi-line "regula falsi on a straight lateness" -body {
    format %.4f [lock::falsi -0.6 300e-12 0.6 -100e-12]
} -result 0.3000

test lock-falsi-swapped "a bracket with the signs swapped is an error" -body {
    lock::falsi -0.6 -100e-12 0.6 300e-12
} -returnCodes error -match glob -result {control range does not bracket lock*}

test lock-falsi-missing "a missing lateness is an error" -body {
    lock::falsi -0.6 {} 0.6 -1e-10
} -returnCodes error -match glob -result {bracket point is not a number*}

test lock-first-late "a late edge steps the control up by its own lateness" -body {
    format %.4f [lock::first_step -0.2 100e-12 -1e-9 30e-12]
} -result -0.1000

test lock-first-early "an early edge steps the control down" -body {
    format %.4f [lock::first_step -0.2 -100e-12 -1e-9 30e-12]
} -result -0.3000

test lock-first-separation "a small offset still steps by the separation, towards lock" -body {
    list [format %.4f [lock::first_step 0.0 5e-12 -1e-9 30e-12]] \
        [format %.4f [lock::first_step 0.0 -5e-12 -1e-9 30e-12]]
} -result {0.0300 -0.0300}

test lock-first-flat "no lateness slope is an error" -body {
    lock::first_step 0.0 5e-12 0 30e-12
} -returnCodes error -result {no lateness slope}

test lock-worst-order "the larger magnitude wins in either order, with its sign" -body {
    list [lock::worst_offset {-12e-12 8e-12}] [lock::worst_offset {8e-12 -12e-12}]
} -result {{1.2e-11 -12e-12} {1.2e-11 -12e-12}}

test lock-worst-empty "no offset is an error" -body {
    lock::worst_offset {}
} -returnCodes error -result {no lock offset}

test lock-worst-garbled "a garbled offset is an error" -body {
    lock::worst_offset {1e-12 x}
} -returnCodes error -match glob -result {offset is not a number*}

test lock-clock-duty "high time follows the duty" -body {
    lock::clock_wave 0.498
} -result {0 {vdd} 1n 100p 100p 4.88n 10n}

test lock-clock-range "a duty outside 0 to 1 is an error" -body {
    lock::clock_wave 1.2
} -returnCodes error -result {duty out of range: 1.2}

test lock-deck-loads "the caller's loads and the held pair are in the deck" -setup {
    array set saved [array get ::env]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    set text [lock::deck "lock title" "xload tap3 vss extra_load"]
    list [string match "lock title\n*" $text] \
        [expr {[lsearch -exact [split $text \n] "xload tap3 vss extra_load"] >= 0}] \
        [regexp -line {^ehold_p vcp mid_p control 0 0.5$} $text] \
        [regexp -line {^xpump up upb dn dnb vdd vcp vcn ibias vdd vss charge_pump$} $text]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env [array get saved SIGNOFF_*]
} -result {1 1 1 1}
