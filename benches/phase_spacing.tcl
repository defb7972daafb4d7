set here [file dirname [file normalize [info script]]]
source [file join $here lib lock.tcl]
source [file join $here lib mismatch.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}

# "second" draws a second fixed set of samples with every seed moved by 1000, and
# "nominal" runs the corner with no mismatch
set mode [lindex $argv 0]
switch -- $mode {
    "" {}
    second {
        set handle [open $env(SIGNOFF_HEADER)]
        set text [read $handle]
        close $handle
        set header [file join $env(SIGNOFF_DIR) header_second.spice]
        set handle [open $header w]
        puts -nonewline $handle [mismatch::reseeded $text 1000]
        close $handle
        set env(SIGNOFF_HEADER) $header
    }
    nominal {
        set handle [open $env(SIGNOFF_HEADER)]
        set text [read $handle]
        close $handle
        if {![regexp -line -nocase {^\.param\s+MC_MM_SWITCH=0\s*$} $text]} {
            puts stderr "the header draws mismatch in a nominal run"
            exit 1
        }
    }
    default {
        puts stderr "unknown mode '$mode'"
        exit 1
    }
}

# ref_clk high time at the ends of its duty tolerance
set duties {0.498 0.502}

set taps {}
foreach side {tap tapn} {
    for {set k 0} {$k < 8} {incr k} {lappend taps $side$k}
}

# capture flop inputs on the taps and a counter clock pin on ref
# the D input stage of sky130_fd_sc_hd__dfrtp_1 stands for each capture flop to keep a sample short
set loads {}
foreach tap $taps {
    lappend loads \
        "xload_n_$tap d_$tap $tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "xload_p_$tap d_$tap $tap vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "cload_$tap d_$tap 0 1f"
}
lappend loads "xcount0 ref vss vss vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1"
lappend loads ".save [join [lmap tap $taps {format v(%s) $tap}]]"

set spacings {}

# the sixteen intervals launched by the ref rise of the last two windows at the locked control
proc spacing {channel duty control offset reference} {
    set names edge_ref
    set times [list $reference]
    set text ""
    dict for {name start} [phase::windows $reference] {
        append text [lock::ask $channel "meas tran edge_$name when v($name)=\$&half rise=1 td=$start"]
        lappend names edge_$name
    }
    set intervals [phase::intervals [concat $times [phase::figures $text [lrange $names 1 end]]]]
    set worst [phase::worst_error $intervals]
    puts [format "duty %.1f %%: control %.5f V, lock offset %.1f ps, worst %.1f ps" \
        [expr {$duty * 100}] $control [expr {$offset * 1e12}] [expr {$worst * 1e12}]]
    puts "intervals (ps): [lmap value $intervals {format %.0f [expr {$value * 1e12}]}]"
    lappend ::spacings $worst
}

set channel [lock::start $env(SIGNOFF_DIR) phase [lock::deck "phase spacing at the locked control" [join $loads \n]]]
if {[catch {lock::search $channel $duties spacing} results]} {
    lock::stop $channel
    puts stderr $results
    exit 1
}
puts [format "simulator cpu: %.1f s" [lock::cpu_seconds $channel]]
lock::stop $channel

lassign [lock::worst_offset [lmap result $results {lindex $result 2}]] magnitude signed
puts [format "worst_error_ps = %.2f" [expr {[tcl::mathfunc::max {*}$spacings] * 1e12}]]
puts [format "lock_offset_ps = %.2f" [expr {$magnitude * 1e12}]]
puts [format "lock_offset_signed_ps = %.2f" [expr {$signed * 1e12}]]
