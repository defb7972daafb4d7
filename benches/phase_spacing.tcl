set here [file dirname [file normalize [info script]]]
source [file join $here lib phase.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# ref_clk high time at the ends of its duty tolerance
set duties {0.498 0.502}
set steps 10
set common_mode 1.0
set swing 0.6

proc clock_wave {duty} {
    return [format {0 %s 1n 100p 100p %.4gn 10n} $::vdd [expr {$duty * 10 - 0.1}]]
}

proc deck {path duty} {
    global env vdd cells
    set taps {}
    foreach side {tap tapn} {
        for {set k 0} {$k < 8} {incr k} {lappend taps $side$k}
    }
    set handle [open $path w]
    puts $handle "phase spacing, open loop"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include $cells"
    puts $handle "vsupply vdd 0 {vdd}\nvground vss 0 0"
    for {set k 1} {$k <= 4} {incr k} {
        puts $handle "xd$k ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    puts $handle "isensor ibias 0 10u\nrshunt ibias 0 100meg"
    puts $handle "vclock clock_source 0 pulse([clock_wave $duty])"
    puts $handle "rclock clock_source ref_clk 50"
    puts $handle "vcontrol_p control_p 0 1.0\nvcontrol_n control_n 0 1.0"
    puts $handle "rcontrol_p control_p vcp 1k\nrcontrol_n control_n vcn 1k"
    puts $handle "ccontrol_p vcp 0 2p\nccontrol_n vcn 0 2p"
    puts $handle "xbuf ref_clk ref_p ref_n ref vdd vss ref_buf"
    puts $handle "xcore ref_p ref_n vcp vcn ibias [join $taps] vdd vss dll_core"

    # capture flop inputs on the taps, pfd and counter clock pins on ref and tapn7
    # the D input stage of sky130_fd_sc_hd__dfrtp_1 stands for each capture flop to keep a sample near 10 s
    foreach tap $taps {
        puts $handle "xload_n_$tap d_$tap $tap vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
        puts $handle "xload_p_$tap d_$tap $tap vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
        puts $handle "cload_$tap d_$tap 0 1f"
    }
    puts $handle "xpfd_ref_p pfd_ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    puts $handle "xpfd_ref_n pfd_ref ref vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
    puts $handle "xpfd_fb_p pfd_fb tapn7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    puts $handle "xpfd_fb_n pfd_fb tapn7 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
    puts $handle "xcount0 ref vss vss vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1"
    puts $handle ".csparam half={vdd/2}"
    puts $handle ".save v(ref) [join [lmap tap $taps {format v(%s) $tap}]]"
    puts $handle ".end"
    close $handle
}

proc ask {channel command} {
    set marker "@@[clock clicks]"
    puts $channel $command
    puts $channel "echo $marker"
    set text ""
    while {1} {
        if {[gets $channel line] < 0} {
            error "simulator ended during: $command\n$text"
        }
        if {[string first $marker $line] >= 0 && ![string match "*echo $marker*" $line]} break
        append text $line \n
    }
    if {[regexp -line {^.*(Error|error:|singular|Timestep too small).*$} $text found]} {
        error "simulator: $found"
    }
    return $text
}

proc apply_control {channel control} {
    global common_mode
    set positive [expr {$common_mode + $control / 2.0}]
    set negative [expr {$common_mode - $control / 2.0}]
    ask $channel "alter vcontrol_p dc = $positive"
    ask $channel "alter vcontrol_n dc = $negative"
}

# first tapn7 rise, launched by the first falling edge, against the second ref rise
proc late_by {channel control} {
    apply_control $channel $control
    ask $channel "tran 50p 22n"
    set text [ask $channel "meas tran arrive when v(tapn7)=\$&half rise=1"]
    append text [ask $channel "meas tran target when v(ref)=\$&half rise=2"]
    lassign [phase::figures $text {arrive target}] arrive target
    return [expr {$arrive - $target}]
}

proc spacing {channel control} {
    apply_control $channel $control
    ask $channel "tran 20p 22n"
    set text [ask $channel "meas tran edge_ref when v(ref)=\$&half rise=2"]
    lassign [phase::figures $text edge_ref] reference
    set names edge_ref
    dict for {name start} [phase::windows $reference] {
        append text [ask $channel "meas tran edge_$name when v($name)=\$&half rise=1 td=$start"]
        lappend names edge_$name
    }
    return [phase::intervals [phase::figures $text $names]]
}

set path [file join $folder phase.sp]
deck $path [lindex $duties 0]
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
close $init
set channel [open "|sh -c {cd [list $folder] && exec ngspice -p [list $path] 2>&1}" r+]
fconfigure $channel -buffering line

proc search {channel low high steps} {
    set low_error [late_by $channel $low]
    set high_error [late_by $channel $high]
    if {$low_error <= 0 || $high_error >= 0} {
        error [format "control range does not bracket lock: %.0f ps at %.3f V, %.0f ps at %.3f V" \
            [expr {$low_error * 1e12}] $low [expr {$high_error * 1e12}] $high]
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set error [late_by $channel $middle]
        lassign [phase::next_bracket $low $high $error] low high
        if {$low == $middle} {set low_error $error} else {set high_error $error}
    }
    return [phase::interpolate $low $low_error $high $high_error]
}

set worst_case {}
set low [expr {-$swing}]
set high $swing
set count $steps
if {[catch {
    foreach duty $duties {
        ask $channel "alter @vclock\[pulse\] = \[ [clock_wave $duty] \]"
        set control [search $channel $low $high $count]
        set residual [late_by $channel $control]
        set intervals [spacing $channel $control]
        set worst [phase::worst_error $intervals]
        puts [format "duty %.1f %%: control %.4f V, lock residual %.1f ps, worst %.1f ps" \
            [expr {$duty * 100}] $control [expr {$residual * 1e12}] [expr {$worst * 1e12}]]
        puts "intervals (ps): [lmap value $intervals {format %.0f [expr {$value * 1e12}]}]"
        lappend worst_case $worst

        # the next duty locks close by
        set low [expr {$control - 0.05}]
        set high [expr {$control + 0.05}]
        set count [expr {$steps - 4}]
    }
} message]} {
    catch {puts $channel quit}
    catch {close $channel}
    puts stderr $message
    exit 1
}
catch {puts $channel quit}
catch {close $channel}

puts [format "worst_error_ps = %.2f" [expr {[tcl::mathfunc::max {*}$worst_case] * 1e12}]]
