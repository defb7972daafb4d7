namespace eval mismatch {
    # threshold matching constants of the kit's models, V um
    variable constant {
        sky130_fd_pr__nfet_01v8 3.356e-3
        sky130_fd_pr__nfet_01v8_lvt 5.456e-3
        sky130_fd_pr__pfet_01v8 5.856e-3
        sky130_fd_pr__pfet_01v8_lvt 1.089e-2
        sky130_fd_pr__pfet_01v8_hvt 5.5e-3
    }
}

# One sigma of a device's threshold, as the kit's mismatch draw scales it.
# The nfet_01v8 model multiplies its draw by the same size factors as its
# corner shift, which makes short, narrow devices much worse than 1/sqrt(WL).
proc mismatch::vt_sigma {model width length} {
    variable constant
    if {![dict exists $constant $model]} {error "no matching constant for $model"}
    foreach value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {error "bad size: $value"}
    }
    set sigma [expr {[dict get $constant $model] / sqrt($width * $length)}]
    if {$model eq "sky130_fd_pr__nfet_01v8"} {
        set sigma [expr {$sigma * (0.064 / $length + 0.992) * (0.245 / $width + 0.965) \
            * (0.056 / ($width * $length) + 0.999)}]
    }
    return $sigma
}

# The devices of one subckt in a netlist: name, drain, gate, source, bulk,
# model, W and L, with continuation lines joined. Every quantifier ahead of
# the body is lazy, because Tcl takes a pattern's greed from its first one.
proc mismatch::devices {text cell} {
    if {![regexp -nocase "\\.subckt $cell \[^\n\]*?\n(.*?)\n\\.ends" $text -> body]} {
        error "no subckt $cell"
    }
    set body [string map [list "\n+" " "] $body]
    set result {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s} $line -> \
            name drain gate source bulk model]} continue
        if {![regexp -nocase {\sW=([0-9.]+)} $line -> width] || ![regexp -nocase {\sL=([0-9.]+)} $line -> length]} {
            error "no W or L on $name"
        }
        lappend result [dict create name $name drain $drain gate $gate source $source bulk $bulk \
            model $model width $width length $length]
    }
    if {![llength $result]} {error "no transistors in $cell"}
    return $result
}

# A copy of a subckt under a new name in which every transistor's gate is
# reached through a source of parameter shift_<device>. A positive shift
# weakens the device: it lowers an nfet's gate and raises a pfet's.
proc mismatch::probe_copy {text cell copy} {
    if {![regexp -nocase "(\\.subckt $cell \[^\n\]*?\n)(.*?)(\n\\.ends)" $text -> head body tail]} {
        error "no subckt $cell"
    }
    set body [string map [list "\n+" " "] $body]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(.*sky130_fd_pr__([np])fet.*)$} $line -> name drain gate rest type]} {
            set sign [expr {[string tolower $type] eq "n" ? "-" : ""}]
            lappend lines "$name $drain ${gate}_$name $rest" \
                "v$name ${gate}_$name $gate dc \{${sign}shift_$name\}"
        } else {
            lappend lines $line
        }
    }
    set head [regsub -nocase "^\\.subckt $cell " $head ".subckt $copy "]
    return "$head[join $lines \n]$tail"
}

# The text with one subckt, from its .subckt line to its .ends, put in place of another
proc mismatch::replace_subckt {text cell replacement} {
    # every quantifier lazy, as in mismatch::devices
    set pattern "(?w)^\\.subckt $cell \[^\n\]*?\n.*?\n\\.ends"
    set count [llength [regexp -all -inline -nocase $pattern $text]]
    if {$count != 1} {error "[expr {$count ? {more than one} : {no}}] subckt $cell"}
    regsub -nocase $pattern $text [string map {\\ \\\\ & \\&} $replacement] text
    return $text
}

# Rows {name change ...} ordered by the size of their change, largest first
proc mismatch::ranked {rows} {
    foreach row $rows {
        set change [lindex $row 1]
        if {![string is double -strict $change] || [string match -nocase *n* $change]} {
            error "change of [lindex $row 0] is not a number: '$change'"
        }
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : abs([lindex $a 1]) > abs([lindex $b 1])}
    }}} $rows]
}

# root sum of squares of independent changes
proc mismatch::root_sum {changes} {
    set sum 0.0
    foreach change $changes {
        if {![string is double -strict $change] || [string match -nocase *n* $change]} {
            error "change is not a number: '$change'"
        }
        set sum [expr {$sum + $change ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# A sign-off header whose seed is moved by offset, so that the same samples draw a second
# fixed set; the header must hold exactly one seed and its mismatch switch on
proc mismatch::reseeded {text offset} {
    if {![string is integer -strict $offset] || $offset <= 0} {error "seed offset '$offset' is not a positive integer"}
    set seeds [regexp -all -inline -line -nocase {^\.option\s+seed=(\d+)\s*$} $text]
    if {[llength $seeds] != 2} {error "the header holds [expr {[llength $seeds] / 2}] seed lines, not one"}
    if {![regexp -line -nocase {^\.param\s+MC_MM_SWITCH=1\s*$} $text]} {error "the header draws no mismatch"}
    set seed [lindex $seeds 1]
    regsub -line -nocase {^\.option\s+seed=\d+\s*$} $text ".option seed=[expr {$seed + $offset}]" text
    return $text
}
