source [file join $::root benches lib ngspice.tcl]

test ngspice-figures-known {echoed figures are read, other lines are not} -body {
    set text "Circuit: bench\ncode_error_lsb = 3.25\ntrig = 1 targ = 2\nstart_ns = -4.5e+01\n"
    ngspice::figures $text
} -result {code_error_lsb 3.25 start_ns -4.5e+01}

test ngspice-require-order {values come in the order asked} -body {
    ngspice::require {a 1 b 2} b a
} -result {2 1}

test ngspice-require-missing {a missing figure is an error} -body {
    ngspice::require {a 1} a b
} -returnCodes error -match glob -result {*b missing*}

test ngspice-figures-garbled {a garbled value is not read as a figure} -body {
    ngspice::figures "power_mw = nan\nphase = 1.2.3\n"
} -result {}

test ngspice-run-error {a deck that does not parse fails} -body {
    set dir [file join $::root build tests]
    file mkdir $dir
    ngspice::write $dir/broken.sp "* broken\nr1 a\n.tran 1n 2n\n.end"
    ngspice::run $dir/broken.sp $dir/broken.log
} -returnCodes error -match glob -result {ngspice*}
