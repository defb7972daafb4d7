source [file join $::root benches lib mismatch.tcl]

proc cell_text {} {
    set handle [open [file join $::root tests cases mismatch_cell.spice]]
    set text [read $handle]
    close $handle
    return $text
}

test mismatch-sigma-pfet "a pfet follows 1/sqrt(WL)" -body {
    format %.4f [expr {[mismatch::vt_sigma sky130_fd_pr__pfet_01v8 2 0.5] * 1e3}]
} -result 5.8560

test mismatch-sigma-nfet-short "a short nfet carries the model's size factors" -body {
    format %.1f [expr {[mismatch::vt_sigma sky130_fd_pr__nfet_01v8 0.5 0.15] * 1e3}]
} -result 44.2

test mismatch-sigma-area "four times the area halves a pfet's sigma" -body {
    expr {[mismatch::vt_sigma sky130_fd_pr__pfet_01v8 1 1] / [mismatch::vt_sigma sky130_fd_pr__pfet_01v8 2 2]}
} -result 2.0

test mismatch-sigma-unknown "an unknown model is an error" -body {
    mismatch::vt_sigma nokit_nfet 1 1
} -returnCodes error -result {no matching constant for nokit_nfet}

test mismatch-sigma-size "a zero length is an error" -body {
    mismatch::vt_sigma sky130_fd_pr__pfet_01v8 1 0
} -returnCodes error -result {bad size: 0}

test mismatch-devices "devices with nodes and sizes, continuation joined" -body {
    lmap device [mismatch::devices [cell_text] pair] {
        dict with device {list $name $gate $model $width $length}
    }
} -result {{XMA in sky130_fd_pr__nfet_01v8 0.5 0.15} {XMB in sky130_fd_pr__pfet_01v8 2 0.5}}

test mismatch-devices-missing "a missing subckt is an error" -body {
    mismatch::devices [cell_text] nothing
} -returnCodes error -result {no subckt nothing}

test mismatch-probe-signs "an nfet's gate is lowered and a pfet's raised" -body {
    set copy [mismatch::probe_copy [cell_text] pair pair_probe]
    list [regexp {\.subckt pair_probe in out bias vdd vss} $copy] \
        [regexp {XMA out in_XMA bias vss } $copy] \
        [regexp -line {^vXMA in_XMA in dc \{-shift_XMA\}$} $copy] \
        [regexp -line {^vXMB in_XMB in dc \{shift_XMB\}$} $copy]
} -result {1 1 1 1}

test mismatch-devices-one-subckt "the devices of the next subckt are left out" -body {
    llength [mismatch::devices [cell_text] pair]
} -result 2

test mismatch-probe-one-subckt "the copy ends with its own subckt" -body {
    set copy [mismatch::probe_copy [cell_text] pair pair_probe]
    list [regexp {XMC} $copy] [regexp -all {\.ends} $copy]
} -result {0 1}
