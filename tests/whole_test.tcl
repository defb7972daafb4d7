source [file join $::root benches lib whole.tcl]

test whole-windows-later {a window after zero starts low} -body {
    join [whole::windows {{100e-9 200e-9}}]
} -result {0 0 1e-07 0 1.001e-07 {vdd} 2e-07 {vdd} 2.001e-07 0}

test whole-windows-zero {a window from zero starts high, with no repeated time} -body {
    join [whole::windows {{0 1e-6} {2e-6 3.94e-6}}]
} -result {0 {vdd} 1e-06 {vdd} 1.0001e-06 0 2e-06 0 2.0001e-06 {vdd} 3.94e-06 {vdd} 3.9401e-06 0}

test whole-trim-levels {trim code 37 sets bits 0, 2 and 5} -body {
    regexp -all -inline {vtrim\d trim\d_src vss dc \S+} [whole::trim_levels trim 37]
} -result {{vtrim0 trim0_src vss dc {vdd}} {vtrim1 trim1_src vss dc 0} {vtrim2 trim2_src vss dc {vdd}} {vtrim3 trim3_src vss dc 0} {vtrim4 trim4_src vss dc 0} {vtrim5 trim5_src vss dc {vdd}}}
