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

test mismatch-replace-first "the first of two subckts is replaced and the second kept whole" -body {
    set text [mismatch::replace_subckt [cell_text] pair ".subckt pair in out bias vdd vss\nR1 in out 1k\n.ends"]
    list [regexp {XMA|XMB} $text] [regexp {R1 in out 1k} $text] [regexp {XMC a b vss} $text] \
        [regexp -all {\.ends} $text]
} -result {0 1 1 2}

test mismatch-replace-last "the last subckt is replaced and the first kept whole" -body {
    set text [mismatch::replace_subckt [cell_text] other ".subckt other a b vss\nR2 a b 1k\n.ends"]
    list [regexp {XMC} $text] [regexp {R2 a b 1k} $text] [regexp {XMA out in bias vss} $text] \
        [regexp {XMB out in vdd} $text]
} -result {0 1 1 1}

test mismatch-replace-probe "a probe copy under the cell's own name takes its place" -body {
    set text [cell_text]
    set text [mismatch::replace_subckt $text pair [mismatch::probe_copy $text pair pair]]
    list [regexp -all {\.subckt pair } $text] [regexp {vXMA in_XMA in} $text] [regexp {XMC a b vss} $text]
} -result {1 1 1}

test mismatch-replace-missing "a missing subckt is an error" -body {
    mismatch::replace_subckt [cell_text] nothing ""
} -returnCodes error -result {no subckt nothing}

test mismatch-replace-twice "a subckt defined twice is an error" -body {
    set text [cell_text]
    mismatch::replace_subckt $text$text pair ""
} -returnCodes error -result {more than one subckt pair}

test mismatch-ranked "rows are ordered by the size of their change, either sign" -body {
    list [lmap row [mismatch::ranked {{a 1.5} {b -7.0} {c 3.0}}] {lindex $row 0}] \
        [lmap row [mismatch::ranked {{c 3.0} {b -7.0} {a 1.5}}] {lindex $row 0}]
} -result {{b c a} {b c a}}

test mismatch-ranked-garbled "a change that is not a number is an error" -body {
    mismatch::ranked {{a 1.0} {b nan}}
} -returnCodes error -result {change of b is not a number: 'nan'}

test mismatch-root-sum "root sum of squares of signed changes" -body {
    format %.3f [mismatch::root_sum {3.0 -4.0 12.0}]
} -result 13.000

test mismatch-root-sum-garbled "a change that is not a number is an error" -body {
    mismatch::root_sum {1.0 {}}
} -returnCodes error -result {change is not a number: ''}

# second set of draws
test mismatch-reseeded "the seed moves by the offset and the rest stays" -body {
    set text ".param MC_MM_SWITCH=1\n.option seed=7 \n.temp -20"
    mismatch::reseeded $text 1000
} -result ".param MC_MM_SWITCH=1\n.option seed=1007\n.temp -20"

test mismatch-reseeded-no-seed "a header without a seed is an error" -body {
    mismatch::reseeded ".param MC_MM_SWITCH=1\n.temp 27" 1000
} -returnCodes error -match glob -result {*0 seed lines*}

test mismatch-reseeded-two-seeds "a header with two seeds is an error" -body {
    mismatch::reseeded ".param MC_MM_SWITCH=1\n.option seed=3\n.option seed=4" 1000
} -returnCodes error -match glob -result {*2 seed lines*}

test mismatch-reseeded-no-mismatch "a header with the mismatch switch off is an error" -body {
    mismatch::reseeded ".param MC_MM_SWITCH=0\n.option seed=3" 1000
} -returnCodes error -match glob -result {*no mismatch*}

test mismatch-reseeded-garbled-offset "an offset that is not a positive integer is an error" -body {
    mismatch::reseeded ".param MC_MM_SWITCH=1\n.option seed=3" abc
} -returnCodes error -match glob -result {*not a positive integer*}
