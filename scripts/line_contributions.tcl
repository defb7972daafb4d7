# Mismatch contributions of the delay line at tt: each transistor of one
# mid-line delay cell and of ref_buf is weakened by one sigma of its
# threshold, the line runs open loop at the control that locks it with no
# shift, and the change of every interval is printed.
#
#   tclsh scripts/line_contributions.tcl build/netlist OUT_FOLDER ?INSTANCE|none?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {mismatch phase ngspice} {source [file join $root benches lib $library.tcl]}

lassign $argv netlists folder instance
if {$folder eq ""} {puts stderr "usage: line_contributions.tcl NETLIST_FOLDER OUT_FOLDER ?INSTANCE?"; exit 2}
if {$instance eq ""} {set instance x4}
file mkdir $folder
set folder [file normalize $folder]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set core [slurp $netlists/dll_core.spice]
set buffer [slurp $netlists/ref_buf.spice]
set cell_devices [mismatch::devices $core delay_cell]
set buffer_devices [mismatch::devices $buffer ref_buf]

# probe copies: the chosen cell of the line and the whole reference buffer
append core \n[mismatch::probe_copy $core delay_cell delay_cell_probe]
if {$instance ne "none" && ![regsub -line "^($instance \[^\n\]*) delay_cell\$" $core {\1 delay_cell_probe} core]} {
    error "no delay cell $instance in dll_core"
}
append buffer \n[mismatch::probe_copy $buffer ref_buf ref_buf_probe]

set shift_names {}
foreach device [concat $cell_devices $buffer_devices] {lappend shift_names shift_[dict get $device name]}
set shift_names [lsort -unique $shift_names]

set taps {}
foreach side {tap tapn} {
    for {set k 0} {$k < 8} {incr k} {lappend taps $side$k}
}

proc deck {path control shifts full} {
    global env core buffer taps shift_names folder
    set lines [list "line contributions" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" ".option method=gear"]
    foreach name $shift_names {
        set value [expr {[dict exists $shifts $name] ? [dict get $shifts $name] : 0}]
        lappend lines ".param $name=$value"
    }
    lappend lines $core $buffer
    lappend lines "vsupply vdd 0 1.8" "vground vss 0 0"
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "xd$k ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    lappend lines "isensor ibias 0 10u" "rshunt ibias 0 100meg"
    lappend lines "vclock clock_source 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)" "rclock clock_source ref_clk 50"
    lappend lines [format "vcontrol_p vcp 0 %.6f" [expr {1.0 + $control / 2.0}]] \
        [format "vcontrol_n vcn 0 %.6f" [expr {1.0 - $control / 2.0}]]
    lappend lines "xbuf ref_clk ref_p ref_n ref vdd vss ref_buf_probe"
    lappend lines "xcore ref_p ref_n vcp vcn ibias [join $taps] vdd vss dll_core"
    foreach tap $taps {
        lappend lines "xload_n_$tap d_$tap $tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
            "xload_p_$tap d_$tap $tap vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
            "cload_$tap d_$tap 0 1f"
    }
    lappend lines "xpfd_ref_p pfd_ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xpfd_ref_n pfd_ref ref vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94" \
        "xpfd_fb_p pfd_fb tapn7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xpfd_fb_n pfd_fb tapn7 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
    lappend lines ".tran 10p 22n" ".control" "set num_threads=1" "run"
    lappend lines "meas tran edge_ref when v(ref)=0.9 rise=2"
    lappend lines "meas tran arrive when v(tapn7)=0.9 rise=1"
    set k 0
    foreach tap [expr {$full ? $taps : {}}] {
        incr k
        lappend lines "let start_$tap = edge_ref + [expr {$k - 0.5}] * 625e-12" \
            "meas tran edge_$tap when v($tap)=0.9 rise=1 td=\$&start_$tap"
    }
    lappend lines ".endc" ".end"
    ngspice::write $path [join $lines \n]
}

# edge times after the second reference rise; the first tapn7 rise is the compared edge
proc edges {name control shifts {full 1}} {
    global folder taps
    set path [file join $folder $name.sp]
    deck $path $control $shifts $full
    set text [ngspice::run $path [file join $folder $name.log]]
    set names [list edge_ref arrive]
    if {$full} {lappend names {*}[lmap tap $taps {format edge_%s $tap}]}
    return [phase::figures $text $names]
}

proc late_by {control} {
    lassign [edges search $control {} 0] reference arrive
    return [expr {$arrive - $reference}]
}

# control that locks the line with no shift
set low -0.6
set high 0.6
set low_error [late_by $low]
set high_error [late_by $high]
for {set step 0} {$step < 12} {incr step} {
    set middle [expr {($low + $high) / 2.0}]
    set error [late_by $middle]
    lassign [phase::next_bracket $low $high $error] low high
    if {$low == $middle} {set low_error $error} else {set high_error $error}
}
set control [phase::interpolate $low $low_error $high $high_error]
puts [format "control %.4f V, residual %.1f ps" $control [expr {[late_by $control] * 1e12}]]

proc intervals {name shifts} {
    global control
    set times [edges $name $control $shifts]
    set reference [lindex $times 0]
    return [phase::intervals [list $reference {*}[lrange $times 2 end]]]
}

set base [intervals base {}]
puts "base intervals (ps): [lmap value $base {format %.1f [expr {$value * 1e12}]}]"
if {$instance eq "none"} exit

# the wrap interval is tap7 to tapn0, the ninth; a mid interval is tap3 to tap4
set rows {}
foreach {block devices} [list $instance $cell_devices ref_buf $buffer_devices] {
    foreach device $devices {
        set name [dict get $device name]
        set sigma [mismatch::vt_sigma [dict get $device model] [dict get $device width] [dict get $device length]]
        set shifted [intervals ${block}_$name [dict create shift_$name $sigma]]
        set changes [lmap after $shifted before $base {expr {($after - $before) * 1e12}}]
        set wrap [lindex $changes 8]
        set mid [lindex $changes 4]
        set worst 0.0
        foreach change $changes {if {abs($change) > abs($worst)} {set worst $change}}
        set row [format "| %s %s | %s W=%s L=%s | %.1f | %+.1f | %+.1f | %+.1f |" $block $name \
            [string map {sky130_fd_pr__ ""} [dict get $device model]] [dict get $device width] \
            [dict get $device length] [expr {$sigma * 1e3}] $wrap $mid $worst]
        puts $row
        lappend rows $row
    }
}
