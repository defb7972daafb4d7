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

test ngspice-check-names {a figure whose name holds "error" is no simulator error} -body {
    set dir [file join $::root build tests]
    file mkdir $dir
    ngspice::write $dir/named.log "lock_error          =  3.495151e-06\ncode_error_lsb = 2.5\n"
    ngspice::figures [ngspice::check named $dir/named.log]
} -result {lock_error 3.495151e-06 code_error_lsb 2.5}

test ngspice-check-error {a simulator error line is refused} -body {
    set dir [file join $::root build tests]
    file mkdir $dir
    ngspice::write $dir/failed.log "Error: no such vector code_valid\n"
    ngspice::check failed $dir/failed.log
} -returnCodes error -match glob -result {*no such vector*}

test ngspice-check-image {a co-simulation image that does not open is refused} -body {
    set dir [file join $::root build tests]
    file mkdir $dir
    ngspice::write $dir/image.log "/runs/column_logic.vvp: Unable to open input file.\nreset_level_v = 0.77\n"
    ngspice::check image $dir/image.log
} -returnCodes error -match glob -result {*Unable to open input file*}

test ngspice-run-folder {a deck runs in its own folder, so a relative file beside it is found} -body {
    set dir [file join $::root build tests run_folder]
    file mkdir $dir
    ngspice::write $dir/beside.inc "r1 a 0 1k\n"
    ngspice::write $dir/folder.sp "folder\nv1 a 0 1\n.include beside.inc\n.control\nop\nlet current_ma = -i(v1) * 1e3\necho \"current_ma = \$&current_ma\"\n.endc\n.end\n"
    ngspice::figures [ngspice::run $dir/folder.sp $dir/folder.log]
} -result {current_ma 1}
