# Sizes are {W L fingers} in um and must follow the schematics for LVS.

# delay_cell
set size(starve_p) {8 0.5 2}
set size(starve_n) {4 0.5 2}
set size(input_p) {1.5 0.15 1}
set size(input_n) {2 0.15 1}
set size(latch_p) {0.42 2 1}
set size(latch_n) {0.42 2 1}
set size(driver_p) {1 0.15 1}
set size(driver_n) {0.5 0.15 1}

# dll_bias
set size(bias_unit) {4 2 1}
set size(reference) {2.5 2 1}
set size(tail) {13 2 1}
set size(floor) {4 2 1}
set size(pair) {2 1 1}
set size(pullup) {2 0.5 1}
set size(copy) {2 0.5 1}
set size(pulldown) {1 0.5 1}
set mim_side 16

# tap loads, the pfd input's gate
set size(load_p) {0.42 0.15 1}
set size(load_n) {1.68 0.15 1}

# the nref mirror is cut into units of this width, so reference, tail and floor interleave
set mirror_unit 0.5
# the pull-up mirror is cut in two so the copy sits on both sides of the diode
set pullup_unit 1

set cell_count 10
set column_gap 0.45
set track_pitch 0.8
set line_track_pitch 0.65

snap internal

# cells are rebuilt from nothing; load would otherwise read last run's files
file delete {*}[glob -nocomplain dll_core*.mag]

proc snapped {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    set left [snapped [expr {min($x0, $x1)}]]
    set right [snapped [expr {max($x0, $x1)}]]
    set bottom [snapped [expr {min($y0, $y1)}]]
    set top [snapped [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# vias with the metal pads around them
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_across {x y} {
    rect m1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

proc label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# substrate and well ties under a rail, contacts kept off the ends so abutted cells don't merge cut arrays
proc rail {net x0 x1 y0 y1} {
    set middle [expr {($y0 + $y1) / 2.0}]
    if {$net eq "vdd"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion [expr {$x0 + 0.2}] [expr {$middle - 0.25}] [expr {$x1 - 0.2}] [expr {$middle + 0.25}]
    rect li [expr {$x0 + 0.4}] [expr {$middle - 0.17}] [expr {$x1 - 0.4}] [expr {$middle + 0.17}]
    rect $contact [expr {$x0 + 0.4}] [expr {$middle - 0.085}] [expr {$x1 - 0.4}] [expr {$middle + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$middle - 0.085}] [expr {$x1 - 0.4}] [expr {$middle + 0.085}]
    rect m1 $x0 $y0 $x1 $y1
}

# device cells

# A kit generator draws each device in a cell of its own. The cell file is read back for
# the diffusion outline, the source/drain contact columns and the gate contacts.
proc device {name model dimensions pads} {
    lassign $dimensions width length fingers
    load $name
    box values 0 0 0 0
    set top [expr {$pads eq "top"}]
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w [expr {double($width) / $fingers}] l $length nf $fingers guard 0 topc $top botc [expr {1 - $top}]]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    save $name
    return [shapes $name]
}

proc shapes {name} {
    set handle [open $name.mag]
    set layer ""
    set columns {}
    set gates {}
    set outline {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} continue
        lassign [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]] x0 y0 x1 y1
        switch -regexp -- $layer {
            {^(ndiffc|pdiffc)$} {lappend columns [list [expr {($x0 + $x1) / 2.0}] $y0 $y1]}
            {^polycont$} {lappend gates [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]}
            {^(ndiff|pdiff|nmos|pmos|nmoslvt|pmoslvt)$} {
                lassign $outline left bottom right top
                set outline [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] \
                    [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
            }
        }
    }
    close $handle
    return [dict create columns [lsort -real -index 0 $columns] gates [lsort -real -index 0 $gates] outline $outline]
}

# place a device cell; mirror flips it about its own vertical axis
proc place {name shape x y mirror} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    if {$mirror} {
        getcell $name h child 0 0
        set sign -1
    } else {
        getcell $name child 0 0
        set sign 1
    }
    set columns {}
    foreach column [dict get $shape columns] {
        lassign $column cx y0 y1
        lappend columns [list [expr {$x + $sign * $cx}] [expr {$y + $y0}] [expr {$y + $y1}]]
    }
    set gates {}
    foreach gate [dict get $shape gates] {
        lassign $gate gx gy
        lappend gates [list [expr {$x + $sign * $gx}] [expr {$y + $gy}]]
    }
    lassign [dict get $shape outline] left bottom right top
    if {$mirror} {lassign [list [expr {-$right}] [expr {-$left}]] left right}
    return [dict create columns [lsort -real -index 0 $columns] gates $gates \
        outline [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]]
}

proc width_of {shape} {
    lassign [dict get $shape outline] left bottom right top
    expr {$right - $left}
}

proc height_of {shape} {
    lassign [dict get $shape outline] left bottom right top
    expr {$top - $bottom}
}

# x of a placed device's contact column, counted from the left; drain is column 0 unmirrored
proc column_x {placed index} {
    lindex [dict get $placed columns] $index 0
}

proc column_mid {placed index} {
    lassign [lindex [dict get $placed columns] $index] x y0 y1
    expr {($y0 + $y1) / 2.0}
}

# source columns run to the rail at y
proc to_rail {placed indices y} {
    foreach index $indices {
        lassign [lindex [dict get $placed columns] $index] x y0 y1
        if {$y > $y1} {
            vwire m1 $x $y1 $y 0.23
        } else {
            vwire m1 $x $y $y0 0.23
        }
    }
}

proc gate_bar {placed} {
    set gates [dict get $placed gates]
    set y [lindex $gates 0 1]
    hwire m1 [lindex $gates 0 0] [lindex $gates end 0] $y 0.23
    return [list [expr {([lindex $gates 0 0] + [lindex $gates end 0]) / 2.0}] $y]
}

# delay cell

set p_model pfet_01v8
set n_model nfet_01v8
set starve_p [device dll_core_starve_p $p_model $size(starve_p) bottom]
set starve_n [device dll_core_starve_n $n_model $size(starve_n) top]
set input_p [device dll_core_input_p $p_model $size(input_p) bottom]
set input_n [device dll_core_input_n $n_model $size(input_n) top]
set latch_p [device dll_core_latch_p $p_model $size(latch_p) bottom]
set latch_n [device dll_core_latch_n $n_model $size(latch_n) top]
set driver_p [device dll_core_driver_p $p_model $size(driver_p) bottom]
set driver_n [device dll_core_driver_n $n_model $size(driver_n) top]

proc larger {a b} {expr {max($a, $b)}}

# columns outward from the cell axis at x = 0
set centre_width [larger [width_of $starve_p] [width_of $starve_n]]
set width_a [larger [width_of $input_p] [width_of $input_n]]
set width_b [larger [width_of $latch_p] [width_of $latch_n]]
set width_c [larger [width_of $driver_p] [width_of $driver_n]]
set column_a [expr {-($centre_width / 2 + $column_gap + $width_a / 2)}]
set column_b [expr {$column_a - $width_a / 2 - $column_gap - $width_b / 2}]
set column_c [expr {$column_b - $width_b / 2 - $column_gap - $width_c / 2}]
set jog_x [expr {-$column_c + $width_c / 2 + 0.5}]
set half_width [snapped [expr {$jog_x + 0.85}]]

# rows and channel tracks
set n_height 0
foreach shape [list $starve_n $input_n $latch_n $driver_n] {set n_height [larger $n_height [height_of $shape]]}
set p_height 0
foreach shape [list $starve_p $input_p $latch_p $driver_p] {set p_height [larger $p_height [height_of $shape]]}
# The n row is aligned at its top and the p row at its bottom, so every gate contact sits on
# the edge of the channel and the straps run over the starving devices' own gate contacts.
proc pad_offset {shape row} {
    lassign [dict get $shape outline] left bottom right top
    set gate_y [lindex [dict get $shape gates] 0 1]
    expr {$row eq "n" ? $gate_y - $top : $bottom - $gate_y}
}
set n_bottom 1.3
set n_top [expr {$n_bottom + $n_height}]
set vbn_y [expr {$n_top + [pad_offset $starve_n n]}]
set track(1) [expr {$vbn_y + 0.95}]
set track(2) [expr {$track(1) + $line_track_pitch}]
set track(3) [expr {$track(2) + $line_track_pitch}]
set track(4) [expr {$track(3) + $line_track_pitch}]
set vbp_y [expr {$track(4) + 0.95}]
set p_bottom [expr {$vbp_y + [pad_offset $starve_p p]}]
set p_top [expr {$p_bottom + $p_height}]
set vdd_low [expr {$p_top + 0.7}]
set cell_top [snapped [expr {$vdd_low + 0.6}]]

load dll_core_delay_cell
set placed {}
foreach {role shape x mirror} [list \
        starve_p $starve_p 0 0 starve_n $starve_n 0 0 \
        input_p_a $input_p $column_a 0 input_n_a $input_n $column_a 0 \
        latch_p_a $latch_p $column_b 0 latch_n_a $latch_n $column_b 0 \
        driver_p_a $driver_p $column_c 0 driver_n_a $driver_n $column_c 0 \
        input_p_b $input_p [expr {-$column_a}] 1 input_n_b $input_n [expr {-$column_a}] 1 \
        latch_p_b $latch_p [expr {-$column_b}] 1 latch_n_b $latch_n [expr {-$column_b}] 1 \
        driver_p_b $driver_p [expr {-$column_c}] 1 driver_n_b $driver_n [expr {-$column_c}] 1] {
    lassign [dict get $shape outline] left bottom right top
    set cellname dll_core_[regsub {_[ab]$} $role ""]
    if {[string match *_p* $role]} {
        set y [expr {$p_bottom - $bottom}]
    } else {
        set y [expr {$n_top - $top}]
    }
    dict set placed $role [place $cellname $shape $x $y $mirror]
}

# rails, wells and ties
rail vss [expr {-$half_width}] $half_width 0 0.6
rail vdd [expr {-$half_width}] $half_width $vdd_low $cell_top
rect nwell [expr {-$half_width}] [expr {$vbp_y - 0.8}] $half_width [expr {$cell_top + 0.3}]

# sources to the rails
set starve_p_placed [dict get $placed starve_p]
set starve_n_placed [dict get $placed starve_n]
set p_columns [llength [dict get $starve_p_placed columns]]
set n_columns [llength [dict get $starve_n_placed columns]]
set sources {}
for {set index 1} {$index < $p_columns} {incr index 2} {lappend sources $index}
to_rail $starve_p_placed $sources $vdd_low
set sources {}
for {set index 1} {$index < $n_columns} {incr index 2} {lappend sources $index}
to_rail $starve_n_placed $sources 0.6
foreach half {a b} source {1 0} {
    foreach role {latch_p driver_p} {to_rail [dict get $placed ${role}_$half] $source $vdd_low}
    foreach role {latch_n driver_n} {to_rail [dict get $placed ${role}_$half] $source 0.6}
}

# starved supplies sp and sn
set sp_y [expr {$p_bottom + 0.3}]
set sn_y [expr {$n_top - 0.3}]
set sp_x [list [column_x [dict get $placed input_p_a] 1] [column_x [dict get $placed input_p_b] 0]]
for {set index 0} {$index < $p_columns} {incr index 2} {lappend sp_x [column_x $starve_p_placed $index]}
set sn_x [list [column_x [dict get $placed input_n_a] 1] [column_x [dict get $placed input_n_b] 0]]
for {set index 0} {$index < $n_columns} {incr index 2} {lappend sn_x [column_x $starve_n_placed $index]}
foreach x $sp_x {via1 $x $sp_y}
foreach x $sn_x {via1 $x $sn_y}
hwire m2 [tcl::mathfunc::min {*}$sp_x] [tcl::mathfunc::max {*}$sp_x] $sp_y 0.26
hwire m2 [tcl::mathfunc::min {*}$sn_x] [tcl::mathfunc::max {*}$sn_x] $sn_y 0.26

# The starving gate contacts lie under their straps, and their vias are laid flat to keep
# clear of the diffusion.
lassign [gate_bar $starve_p_placed] x y
via1_across $x $y
via2 $x $y
lassign [gate_bar $starve_n_placed] x y
via1_across $x $y
via2 $x $y
hwire m3 [expr {-$half_width}] $half_width $vbp_y 0.8
hwire m3 [expr {-$half_width}] $half_width $vbn_y 0.8

# Each p/n pair shares a gate, joined by m1 across the channel and stepped 0.5 um toward the
# source side before its vias, because a via pad on the gate line would crowd the drain line.
proc pair_gate {p_placed n_placed step track_y} {
    lassign [lindex [dict get $p_placed gates] 0] x p_y
    lassign [lindex [dict get $n_placed gates] 0] x n_y
    vwire m1 $x $n_y $p_y 0.23
    set stack_x [expr {$x + $step}]
    hwire m1 $x $stack_x $track_y 0.26
    stack $stack_x $track_y 3
    return $stack_x
}

# Each pair's drains meet on m2 across the channel; a track_y of "" means no via to a track.
proc pair_drain {p_placed n_placed index track_y} {
    set x [column_x $p_placed $index]
    set p_y [column_mid $p_placed $index]
    set n_y [column_mid $n_placed $index]
    via1 $x $p_y
    via1 $x $n_y
    vwire m2 $x $n_y $p_y 0.26
    if {$track_y ne ""} {via2 $x $track_y}
    return $x
}

set gate_a [pair_gate [dict get $placed input_p_a] [dict get $placed input_n_a] 0.5 $track(1)]
set gate_b [pair_gate [dict get $placed latch_p_a] [dict get $placed latch_n_a] 0.5 $track(2)]
set gate_c [pair_gate [dict get $placed driver_p_a] [dict get $placed driver_n_a] 0.5 $track(4)]
pair_gate [dict get $placed input_p_b] [dict get $placed input_n_b] -0.5 $track(3)
pair_gate [dict get $placed latch_p_b] [dict get $placed latch_n_b] -0.5 $track(4)
pair_gate [dict get $placed driver_p_b] [dict get $placed driver_n_b] -0.5 $track(2)

pair_drain [dict get $placed input_p_a] [dict get $placed input_n_a] 0 $track(4)
pair_drain [dict get $placed latch_p_a] [dict get $placed latch_n_a] 0 $track(4)
set tap_x [pair_drain [dict get $placed driver_p_a] [dict get $placed driver_n_a] 0 ""]
pair_drain [dict get $placed input_p_b] [dict get $placed input_n_b] 1 $track(2)
pair_drain [dict get $placed latch_p_b] [dict get $placed latch_n_b] 1 $track(2)
set tapn_x [pair_drain [dict get $placed driver_p_b] [dict get $placed driver_n_b] 1 ""]

# tap outputs leave through the top edge
set tap_top_start [column_mid [dict get $placed driver_p_a] 0]
vwire m2 $tap_x $tap_top_start $cell_top 0.26
vwire m2 $tapn_x $tap_top_start $cell_top 0.26

# The line's nets are given equal lengths: each input track runs to the mirror of its own gate
# via, and both outputs start at the outer gate via and step down one track at jog_x.
set edge [expr {$half_width - 0.25}]
set input_end [expr {-$gate_a + 0.2}]
hwire m3 [expr {-$edge}] $input_end $track(1) 0.33
hwire m3 [expr {-$edge}] $input_end $track(3) 0.33
hwire m3 [expr {$gate_c - 0.2}] [expr {$jog_x + 0.2}] $track(2) 0.33
hwire m3 [expr {$gate_c - 0.2}] [expr {$jog_x + 0.2}] $track(4) 0.33
hwire m3 [expr {$jog_x - 0.2}] $edge $track(1) 0.33
hwire m3 [expr {$jog_x - 0.2}] $edge $track(3) 0.33
foreach {low high} [list $track(1) $track(2) $track(3) $track(4)] {
    via2 $jog_x $low
    via2 $jog_x $high
    vwire m2 $jog_x $low $high 0.28
}

save dll_core_delay_cell

# bias replica

proc units {dimensions unit} {
    set count [expr {round([lindex $dimensions 0] / $unit)}]
    if {abs($count * $unit - [lindex $dimensions 0]) > 1e-6} {
        error "width [lindex $dimensions 0] is not a whole number of $unit um units"
    }
    return $count
}

set mirror_cell [device dll_core_mirror_unit $n_model [list $mirror_unit [lindex $size(reference) 1] 1] top]
set pair_cell [device dll_core_pair nfet_01v8_lvt $size(pair) top]
set pulldown_cell [device dll_core_pulldown $n_model $size(pulldown) top]
set bias_unit_cell [device dll_core_bias_unit pfet_01v8_lvt $size(bias_unit) bottom]
set pullup_cell [device dll_core_pullup_unit $p_model [list $pullup_unit [lindex $size(pullup) 1] 1] bottom]

# reference units in the middle, floor units beside them, tail units outside
set tail_half [expr {[units $size(tail) $mirror_unit] / 2}]
set floor_half [expr {[units $size(floor) $mirror_unit] / 2}]
set mirror_order [concat [lrepeat $tail_half tail] [lrepeat $floor_half vbp] \
    [lrepeat [units $size(reference) $mirror_unit] nref] [lrepeat $floor_half vbp] [lrepeat $tail_half tail]]
set copy_half [expr {[units $size(copy) $pullup_unit] / 2}]
set pullup_order [concat [lrepeat $copy_half vbn] [lrepeat [units $size(pullup) $pullup_unit] vbp] [lrepeat $copy_half vbn]]

# n row entries: cell shape, drain, gate, source
set n_devices {}
foreach drain $mirror_order {lappend n_devices [list dll_core_mirror_unit $mirror_cell $drain nref vss]}
lappend n_devices [list dll_core_pair $pair_cell vbp vcp tail]
lappend n_devices [list dll_core_pair $pair_cell vdd vcn tail]
lappend n_devices [list dll_core_pulldown $pulldown_cell vbn vbn vss]
set p_devices {}
lappend p_devices [list dll_core_bias_unit $bias_unit_cell nref ibias vdd]
lappend p_devices [list dll_core_bias_unit $bias_unit_cell nref ibias vdd]
foreach drain $pullup_order {lappend p_devices [list dll_core_pullup_unit $pullup_cell $drain vbp vdd]}

# Tracks the p row reaches come first, so its drops never meet the n row's below it;
# vbn above vbp lets both feeds rise to the line without crossing.
set bias_tracks {ibias vbn vbp nref tail vcp vcn vdd}
set bias_n_height 0
foreach entry $n_devices {set bias_n_height [larger $bias_n_height [height_of [lindex $entry 1]]]}
set bias_p_height 0
foreach entry $p_devices {set bias_p_height [larger $bias_p_height [height_of [lindex $entry 1]]]}
set bias_channel_low [expr {$n_bottom + $bias_n_height + 0.7}]
set index 0
foreach net [lreverse $bias_tracks] {
    set bias_track($net) [expr {$bias_channel_low + 0.6 + $index * $track_pitch}]
    incr index
}
set bias_p_bottom [expr {$bias_track(ibias) + 1.1}]
set bias_p_top [expr {$bias_p_bottom + $bias_p_height}]
set bias_vdd_low [expr {$bias_p_top + 0.7}]
set bias_top [expr {$bias_vdd_low + 0.6}]

load dll_core_bias
foreach net $bias_tracks {set reach($net) {}}

# A drain, source or gate not on a rail drops on m2 to its own track.
proc bias_row {devices row gap} {
    global n_bottom bias_p_top bias_track bias_vdd_low
    upvar reach reach
    set x 0.5
    foreach entry $devices {
        lassign $entry name shape drain gate source
        lassign [dict get $shape outline] left bottom right top
        set x [expr {$x - $left}]
        if {$row eq "n"} {
            set placed [place $name $shape $x [expr {$n_bottom - $bottom}] 0]
        } else {
            set placed [place $name $shape $x [expr {$bias_p_top - $top}] 0]
        }
        foreach index {0 1} net [list $drain $source] {
            if {$net eq "vss" && $row eq "n"} {
                to_rail $placed $index 0.6
            } elseif {$net eq "vdd" && $row eq "p"} {
                to_rail $placed $index $bias_vdd_low
            } else {
                set column_x [column_x $placed $index]
                set mid [column_mid $placed $index]
                via1 $column_x $mid
                vwire m2 $column_x $mid $bias_track($net) 0.26
                via2 $column_x $bias_track($net)
                lappend reach($net) $column_x
            }
        }
        lassign [lindex [dict get $placed gates] 0] gate_x gate_y
        set track_y $bias_track($gate)
        vwire m1 $gate_x $gate_y $track_y 0.26
        set stack_x $gate_x
        if {$source in {vdd vss}} {
            set stack_x [expr {$gate_x + 0.45}]
            hwire m1 $gate_x $stack_x $track_y 0.26
        }
        stack $stack_x $track_y 3
        lappend reach($gate) $stack_x
        set x [expr {$x + $right + $gap}]
    }
    return [expr {$x - $gap}]
}

set bias_n_right [bias_row $n_devices n 0.6]
set bias_p_right [bias_row $p_devices p 0.8]
set device_right [expr {max($bias_n_right, $bias_p_right) + 1.6}]

# M7's drain reaches the supply beyond the end of the n row
set vdd_link [expr {$bias_n_right + 0.8}]
vwire m2 $vdd_link $bias_track(vdd) [expr {($bias_vdd_low + $bias_top) / 2.0}] 0.26
via2 $vdd_link $bias_track(vdd)
via1 $vdd_link [expr {($bias_vdd_low + $bias_top) / 2.0}]
lappend reach(vdd) $vdd_link

# MIM capacitors beside the row
load dll_core_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $mim_side l $mim_side]]
save dll_core_mim
set handle [open dll_core_mim.mag]
set layer ""
set plate {1e9 1e9 -1e9 -1e9}
foreach line [split [read $handle] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        lassign [list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]] x0 y0 x1 y1
        set shape_of($layer) [list $x0 $y0 $x1 $y1]
        if {$layer eq "metal3"} {
            lassign $plate left bottom right top
            set plate [list [expr {min($left, $x0)}] [expr {min($bottom, $y0)}] [expr {max($right, $x1)}] [expr {max($top, $y1)}]]
        }
    }
}
close $handle
lassign $plate plate_left plate_bottom plate_right plate_top
lassign $shape_of(mimcapcontact) top_left top_bottom top_right top_top
set top_x [expr {($top_left + $top_right) / 2.0}]

# C2 (vbn over vss) next to the row, C1 (vdd over vbp) beyond it. Other m3 keeps 1.34 um from
# a top plate (capm.11), so C1's vdd vias on the rail and both track ends stand well clear.
load dll_core_bias
set mim_y [expr {$bias_vdd_low - 1.6 - $plate_top}]
set mim_x(vss) [expr {$device_right + 3.5 - $plate_left}]
set mim_x(vbp) [expr {$mim_x(vss) + $plate_right + 2.0 - $plate_left}]
set bias_right [expr {$mim_x(vbp) + $plate_right + 1.0}]
foreach bottom_net {vss vbp} {
    box values [snapped $mim_x($bottom_net)]um [snapped $mim_y]um [snapped $mim_x($bottom_net)]um [snapped $mim_y]um
    getcell dll_core_mim child 0 0
}

rail vss 0 $device_right 0 0.6
rail vdd 0 $device_right $bias_vdd_low $bias_top
rect m1 $device_right 0 $bias_right 0.6
rect m1 $device_right $bias_vdd_low $bias_right $bias_top
rect nwell 0 [expr {$bias_track(ibias) + 0.5}] $device_right [expr {$bias_top + 0.3}]

# C2: vss plate down to the rail between the top plate and the plate's own via3 strip,
# vbn from the end of its track onto the top plate
set x [expr {$mim_x(vss) + ($top_right + [lindex $shape_of(via3) 0]) / 2.0}]
via2 $x 0.3
via1 $x 0.3
set x [expr {$mim_x(vss) + $plate_left - 1.6}]
via3 $x $bias_track(vbn)
hwire m4 $x [expr {$mim_x(vss) + $top_left + 1.0}] $bias_track(vbn) 0.4
lappend reach(vbn) $x

# C1: vdd from the top plate up to the rail, vbp on m4 under C2 to C1's via3 strip
set x [expr {$mim_x(vbp) + $top_x}]
set rail_y [expr {($bias_vdd_low + $bias_top) / 2.0}]
vwire m4 $x [expr {$mim_y + $top_top - 0.5}] $rail_y 0.8
stack $x $rail_y 4
set route_y [expr {$mim_y + $plate_bottom - 0.8}]
set x [expr {$mim_x(vss) + $plate_left - 2.4}]
via3 $x $bias_track(vbp)
vwire m4 $x $route_y $bias_track(vbp) 0.4
lassign $shape_of(via3) strip_left strip_bottom strip_right strip_top
set strip_x [expr {$mim_x(vbp) + ($strip_left + $strip_right) / 2.0}]
hwire m4 [expr {$x - 0.2}] [expr {$strip_x + 0.2}] $route_y 0.4
vwire m4 $strip_x [expr {$route_y - 0.2}] [expr {$mim_y + $strip_bottom + 0.5}] 0.4
lappend reach(vbp) $x

# tracks; vbn and vbp run on to the feed points left of the row
set feed(vbn) -1.8
set feed(vbp) -3.0
foreach net $bias_tracks {
    set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {[info exists feed($net)]} {set low [expr {$feed($net) - 0.2}]}
    hwire m3 $low $high $bias_track($net) 0.4
}
save dll_core_bias

# tap loads

set load_p_cell [device dll_core_load_p $p_model $size(load_p) top]
set load_n_cell [device dll_core_load_n $n_model $size(load_n) bottom]

# top cell

proc ring_side {x0 y0 x1 y1} {
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect psd $x0 [expr {$middle - 0.25}] $x1 [expr {$middle + 0.25}]
        rect li [expr {$x0 + 0.1}] [expr {$middle - 0.17}] [expr {$x1 - 0.1}] [expr {$middle + 0.17}]
        rect psc [expr {$x0 + 0.1}] [expr {$middle - 0.085}] [expr {$x1 - 0.1}] [expr {$middle + 0.085}]
        rect mcon [expr {$x0 + 0.1}] [expr {$middle - 0.085}] [expr {$x1 - 0.1}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        rect psd [expr {$middle - 0.25}] $y0 [expr {$middle + 0.25}] $y1
        rect li [expr {$middle - 0.17}] [expr {$y0 + 0.1}] [expr {$middle + 0.17}] [expr {$y1 - 0.1}]
        rect psc [expr {$middle - 0.085}] [expr {$y0 + 0.1}] [expr {$middle + 0.085}] [expr {$y1 - 0.1}]
        rect mcon [expr {$middle - 0.085}] [expr {$y0 + 0.1}] [expr {$middle + 0.085}] [expr {$y1 - 0.1}]
    }
    rect m1 $x0 $y0 $x1 $y1
}

load dll_core
set pitch [expr {2 * $half_width}]
set line_right [expr {$cell_count * $pitch}]
for {set index 0} {$index < $cell_count} {incr index} {
    set centre($index) [expr {($index + 0.5) * $pitch}]
    box values [snapped $centre($index)]um 0um [snapped $centre($index)]um 0um
    getcell dll_core_delay_cell child 0 0
}

# stage to stage; the first dummy's outputs go nowhere
for {set index 1} {$index < $cell_count - 1} {incr index} {
    set next [expr {$index + 1}]
    foreach y [list $track(1) $track(3)] {
        hwire m3 [expr {$centre($index) + $edge - 0.3}] [expr {$centre($next) - $edge + 0.3}] $y 0.33
    }
}

# the reference pair drives the first dummy and stage 0 alike
set ring_left -6.5
set port_left [expr {$ring_left - 1.0}]
foreach name {ref_p ref_n} y [list $track(1) $track(3)] {
    set drop_first [expr {$centre(0) - $edge + 0.3}]
    set drop_line [expr {$centre(1) - $edge + 0.3}]
    hwire m4 $port_left [expr {$drop_line + 0.2}] $y 0.4
    via3 $drop_first $y
    via3 $drop_line $y
    label_port $name m4 $port_left [expr {$y - 0.2}] [expr {$port_left + 0.4}] [expr {$y + 0.2}]
}

# bias replica below the line, feeding the straps from the left
set bias_y [expr {-1.5 - $bias_top}]
box values 0um [snapped $bias_y]um 0um [snapped $bias_y]um
getcell dll_core_bias child 0 0
hwire m3 [expr {$feed(vbn) - 0.2}] 0.1 $vbn_y 0.8
hwire m3 [expr {$feed(vbp) - 0.2}] 0.1 $vbp_y 0.8
vwire m3 $feed(vbn) [expr {$bias_y + $bias_track(vbn)}] $vbn_y 0.4
vwire m3 $feed(vbp) [expr {$bias_y + $bias_track(vbp)}] $vbp_y 0.4
foreach name {ibias vcp vcn} {
    set x [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.1}]
    set y [expr {$bias_y + $bias_track($name)}]
    label_port $name m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# supplies
set link_x -5.0
set line_vdd_y [expr {($vdd_low + $cell_top) / 2.0}]
set bias_vdd_y [expr {$bias_y + ($bias_vdd_low + $bias_top) / 2.0}]
rect m1 [expr {$link_x - 0.4}] $vdd_low 0.1 $cell_top
rect m1 [expr {$link_x - 0.4}] [expr {$bias_y + $bias_vdd_low}] 0.1 [expr {$bias_y + $bias_top}]
via1 $link_x $line_vdd_y
via1 $link_x $bias_vdd_y
vwire m2 $link_x $bias_vdd_y $line_vdd_y 0.4
label_port vdd m1 [expr {$link_x - 0.4}] $vdd_low [expr {$link_x + 0.4}] $cell_top

# loads on every tap that the pfd does not load, and the tap ports above them
set load_p_y [expr {$cell_top + 0.5 - [lindex [dict get $load_p_cell outline] 1]}]
set load_n_bottom [expr {$cell_top + 2.4}]
set load_n_y [expr {$load_n_bottom - [lindex [dict get $load_n_cell outline] 1]}]
set load_vss_low [expr {$load_n_bottom + [height_of $load_n_cell] + 0.7}]
set load_vss_high [expr {$load_vss_low + 0.6}]
set ring_top [expr {$load_vss_high + 1.5}]
set port_top [expr {$ring_top + 1.0}]
set p_load_top [expr {$load_p_y + [lindex [dict get $load_p_cell outline] 3]}]
rect nwell 0 [expr {$cell_top - 0.3}] $line_right [expr {$p_load_top + 0.45}]

for {set index 0} {$index < $cell_count} {incr index} {
    foreach side {tap tapn} offset [list $tap_x $tapn_x] {
        set x [expr {$centre($index) + $offset}]
        vwire m2 $x [expr {$cell_top - 0.1}] $port_top 0.26
        if {$index == 0 || $index == $cell_count - 1} continue
        set name $side[expr {$index - 1}]
        label_port $name m2 [expr {$x - 0.13}] [expr {$port_top - 0.5}] [expr {$x + 0.13}] $port_top
        if {$name eq "tapn[expr {$cell_count - 3}]"} continue
        set placed [place dll_core_load_p $load_p_cell $x $load_p_y 0]
        to_rail $placed {0 1} [expr {$vdd_low + 0.3}]
        lassign [lindex [dict get $placed gates] 0] gate_x gate_y
        via1_across $gate_x $gate_y
        set placed [place dll_core_load_n $load_n_cell $x $load_n_y 0]
        to_rail $placed {0 1} [expr {$load_vss_low + 0.3}]
        lassign [lindex [dict get $placed gates] 0] gate_x gate_y
        via1_across $gate_x $gate_y
    }
}

# guard ring, every vss rail tied to it
set ring_right [expr {max($line_right, $bias_right) + 1.5}]
set ring_bottom [expr {$bias_y + $route_y - 1.4}]
ring_side $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
ring_side [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
ring_side $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
rail vss 0 $line_right $load_vss_low $load_vss_high
rect m1 $ring_left $load_vss_low $ring_right $load_vss_high
rect m1 $ring_left 0 0.1 0.6
rect m1 [expr {$line_right - 0.1}] 0 $ring_right 0.6
rect m1 $ring_left $bias_y 0.1 [expr {$bias_y + 0.6}]
rect m1 [expr {$bias_right - 0.1}] $bias_y $ring_right [expr {$bias_y + 0.6}]
label_port vss m1 [expr {$ring_left + 0.6}] 0 [expr {$ring_left + 1.4}] 0.6

save dll_core
gds write dll_core.gds
quit -noprompt
