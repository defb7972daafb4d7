source [file join [file dirname [file normalize [info script]]] phase.tcl]

namespace eval lock {
    variable period 10e-9
    variable common_fraction [expr {5.0 / 9}]
    variable bracket 0.6
    variable coarse_steps 6
    variable fine_steps 6

    # settling in periods from power-up, after a duty change and after a control step;
    # the line's bias nodes settle with about 16 ns and more slowly from power-up
    # The held run steps at 20 ps at most: at 50 ps the charge of a period scattered by
    # about 0.15 fC (13 ps of tapn7) from one period to the next.
    variable first_periods 8
    variable duty_periods 5
    variable step_periods 3

    # a control step worth less than this much tapn7 movement ends the search
    variable resolution 2e-12

    # end of the held run so far, and whether it has started
    variable clock_time 0
    variable running 0
}

proc lock::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# ref_clk pulse with the given duty, first rise at 1 ns
proc lock::clock_wave {duty} {
    variable period
    number $duty duty
    if {$duty <= 0 || $duty >= 1} {error "duty out of range: $duty"}
    set high [expr {$duty * $period * 1e9 - 0.1}]
    return [format {0 {vdd} 1n 100p 100p %.4gn %.4gn} $high [expr {$period * 1e9}]]
}

# charge from two control points to the control of zero charge, on their straight line
proc lock::secant {control_a charge_a control_b charge_b} {
    foreach value [list $control_a $charge_a $control_b $charge_b] {number $value "secant point"}
    if {$charge_a == $charge_b} {
        error "equal charges $charge_a at $control_a and $control_b V: no slope"
    }
    return [expr {$control_b - $charge_b * ($control_b - $control_a) / ($charge_b - $charge_a)}]
}

# zero of the tapn7 lateness by regula falsi on a bracket; late_a > 0 > late_b
proc lock::falsi {low late_low high late_high} {
    foreach value [list $low $late_low $high $late_high] {number $value "bracket point"}
    if {$late_low <= 0 || $late_high >= 0} {
        error [format "control range does not bracket lock: %.0f ps at %.3f V, %.0f ps at %.3f V" \
            [expr {$late_low * 1e12}] $low [expr {$late_high * 1e12}] $high]
    }
    return [expr {$low - $late_low * ($high - $low) / ($late_high - $late_low)}]
}

# lock offset and control pair of the worse duty: {magnitude signed}
proc lock::worst_offset {offsets} {
    if {![llength $offsets]} {error "no lock offset"}
    set worst [number [lindex $offsets 0] offset]
    foreach offset [lrange $offsets 1 end] {
        number $offset offset
        if {abs($offset) > abs($worst)} {set worst $offset}
    }
    return [list [expr {abs($worst)}] $worst]
}

# the loop's blocks held open at a control pair, with the caller's loads and saves
proc lock::deck {title extra} {
    global env
    variable common_fraction
    set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set lines [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $cells" \
        "vsupply vdd 0 \{vdd\}" "vground vss 0 0"]
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "xd$k ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    lappend lines "isensor ibias 0 10u" "rshunt ibias 0 100meg" \
        "vclock clock_source 0 pulse([clock_wave 0.5])" \
        "rclock clock_source ref_clk 50"

    # The difference is held by a source and the common mode is tied to the level of the
    # pump's own reference, so the CMFB sees no error; the pump's differential charge is
    # the mean of the two sense currents and its common-mode charge goes to rcommon.
    lappend lines \
        "vcontrol control_source 0 dc 0" \
        "rcontrol control_source control 1k" \
        "ccontrol control 0 1p" \
        "ehold_p vcp mid_p control 0 0.5" \
        "vsense_p mid_p mid 0" \
        "ehold_n mid mid_n control 0 0.5" \
        "vsense_n mid_n vcn 0" \
        "rcommon mid common 1k" \
        "vcommon common 0 \{vdd * $common_fraction\}"

    # the pfd is held reset through the operating point, which it cannot find by itself
    lappend lines \
        "vstart pfd_start 0 pwl(0 0 0.5n 0 0.6n \{vdd\})" \
        "xbuf ref_clk ref_p ref_n ref vdd vss ref_buf" \
        "xpfd ref tapn7 pfd_start up upb dn dnb vdd vss pfd" \
        "xpump up upb dn dnb vdd vcp vcn ibias vdd vss charge_pump" \
        "xcore ref_p ref_n vcp vcn ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7" \
        "+ tapn0 tapn1 tapn2 tapn3 tapn4 tapn5 tapn6 tapn7 vdd vss dll_core"
    lappend lines {*}[split $extra \n]
    lappend lines ".csparam half=\{vdd/2\}" \
        ".save v(ref) v(tapn7) v(vcp) v(vcn) i(vsense_p) i(vsense_n)" \
        ".end"
    return [join $lines \n]
}

# ngspice in pipe mode on a deck written to the run folder
proc lock::start {folder name text} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    close $init
    set channel [open "|sh -c {cd [list $folder] && exec ngspice -p [list $path] 2>&1}" r+]
    fconfigure $channel -buffering line
    return $channel
}

proc lock::stop {channel} {
    catch {puts $channel quit}
    catch {close $channel}
}

proc lock::ask {channel command} {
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

proc lock::apply {channel control} {
    puts [format "lock: control %.5f V" $control]
    ask $channel "alter vcontrol dc = [number $control control]"
}

# from power-up: first tapn7 rise, launched by the first falling edge, against the second ref rise
proc lock::late_by {channel control} {
    apply $channel $control
    ask $channel "tran 50p 22n"
    set text [ask $channel "meas tran arrive when v(tapn7)=\$&half rise=1"]
    append text [ask $channel "meas tran target when v(ref)=\$&half rise=2"]
    lassign [phase::figures $text {arrive target}] arrive target
    return [expr {$arrive - $target}]
}

# control where the first edge from power-up is on time, and the lateness per volt there
proc lock::coarse {channel} {
    variable bracket
    variable coarse_steps
    set low [expr {-$bracket}]
    set high $bracket
    set late_low [late_by $channel $low]
    set late_high [late_by $channel $high]
    set side 0
    for {set step 0} {$step < $coarse_steps} {incr step} {
        set middle [falsi $low $late_low $high $late_high]
        set late [late_by $channel $middle]
        if {abs($late) < 50e-12} break

        # Illinois step: halve the end that stayed, so the bracket closes from both sides
        if {$late > 0} {
            set low $middle
            set late_low $late
            if {$side == 1} {set late_high [expr {$late_high / 2}]}
            set side 1
        } else {
            set high $middle
            set late_high $late
            if {$side == -1} {set late_low [expr {$late_low / 2}]}
            set side -1
        }
    }
    set slope [expr {($late_high - $late_low) / ($high - $low)}]
    return [list $middle $slope]
}

# Run on by whole periods to the next boundary (6 ns after a ref rise, between pulses)
# and read the pump's charge and tapn7's lateness over the last period. Only that period
# runs at the tight tolerance, which the charge needs.
proc lock::hold {channel periods} {
    variable period
    variable clock_time
    variable running
    set settled [format %.6g [expr {$clock_time + ($periods - 1) * $period}]]
    set clock_time [expr {$clock_time + $periods * $period}]
    set end [format %.6g $clock_time]
    ask $channel "option reltol=1e-3"
    ask $channel "stop when time = $settled"
    if {$running} {
        ask $channel "resume"
    } else {
        ask $channel "tran 20p 10u 0 20p"
        set running 1
    }
    ask $channel "option reltol=1e-4"
    ask $channel "stop when time = $end"
    ask $channel "resume"
    ask $channel "let pump_current = (i(vsense_p) + i(vsense_n)) / 2"
    set text [ask $channel "meas tran charge integ pump_current from=$settled to=$end"]
    append text [ask $channel "meas tran edge_ref when v(ref)=\$&half rise=1 td=$settled"]
    append text [ask $channel "meas tran edge_fb when v(tapn7)=\$&half rise=1 td=$settled"]
    lassign [phase::figures $text {charge edge_ref edge_fb}] charge reference feedback
    puts [format "lock: %s s, %.4g C, tapn7 %.1f ps" $end $charge [expr {($feedback - $reference) * 1e12}]]
    return [list $charge [expr {$feedback - $reference}] $reference]
}

# one more period of the held run, for edges that fall after the last window
proc lock::extend {channel} {
    variable period
    variable clock_time
    set clock_time [expr {$clock_time + $period}]
    ask $channel "stop when time = [format %.6g $clock_time]"
    ask $channel "resume"
}

# first step of the held search: tapn7 onto ref, by at least a separation worth of time,
# so that the two points give the charge per volt
proc lock::first_step {control offset slope separation} {
    foreach value [list $control $offset $slope $separation] {number $value "step input"}
    if {$slope == 0} {error "no lateness slope"}
    set step [expr {-$offset / $slope}]
    if {abs($step * $slope) < $separation} {
        set direction [expr {$offset * $slope > 0 ? -1 : 1}]
        set step [expr {$direction * $separation / abs($slope)}]
    }
    return [expr {$control + $step}]
}

# Newton steps on the held run with the charge per volt of the first two points, until
# a step would move tapn7 by less than the resolution.
# Returns {control offset ref_edge slope charge_slope}.
proc lock::fine {channel control slope periods {charge_slope {}}} {
    variable fine_steps
    variable step_periods
    variable resolution
    apply $channel $control
    lassign [hold $channel $periods] charge offset reference
    if {$charge_slope eq ""} {
        set next [first_step $control $offset $slope 30e-12]
        apply $channel $next
        lassign [hold $channel $step_periods] next_charge next_offset reference
        if {$next_charge == $charge} {error "the pump charge does not move with the control"}
        set charge_slope [expr {($next_charge - $charge) / ($next - $control)}]
        set slope [expr {($next_offset - $offset) / ($next - $control)}]
        set control $next
        set charge $next_charge
        set offset $next_offset
    }
    for {set step 0} {$step < $fine_steps} {incr step} {
        set move [expr {-$charge / $charge_slope}]
        if {abs($move * $slope) < $resolution} {
            return [list $control $offset $reference $slope $charge_slope]
        }
        set control [expr {$control + $move}]
        apply $channel $control
        lassign [hold $channel $step_periods] charge offset reference
    }
    error [format "no zero of the pump charge after %d steps: %.3g C at %.5f V" $fine_steps $charge $control]
}

proc lock::pair {channel} {
    variable clock_time
    set at [format %.6g $clock_time]
    set text [ask $channel "meas tran pair_p find v(vcp) at=$at"]
    append text [ask $channel "meas tran pair_n find v(vcn) at=$at"]
    return [phase::figures $text {pair_p pair_n}]
}

# The search as the loop takes it: the first duty's coarse search from power-up, then
# the held run. Returns one {vcp vcn offset_s} per duty, the offset being tapn7's rise
# against ref's at the control of zero net pump charge.
proc lock::search {channel duties {each {}}} {
    variable first_periods
    variable duty_periods
    variable clock_time
    variable running
    set results {}
    ask $channel "alter @vclock\[pulse\] = \[ [clock_wave [lindex $duties 0]] \]"
    lassign [coarse $channel] control slope
    set clock_time 6e-9
    set running 0
    set periods $first_periods
    set charge_slope {}
    foreach duty $duties {
        ask $channel "alter @vclock\[pulse\] = \[ [clock_wave $duty] \]"
        lassign [fine $channel $control $slope $periods $charge_slope] control offset reference slope charge_slope
        lassign [pair $channel] vcp vcn
        if {$each ne ""} {
            {*}$each $channel $duty $control $offset $reference
        }
        lappend results [list $vcp $vcn $offset]
        set periods $duty_periods
    }
    return $results
}

# The locked control pair for another bench: the caller's load lines (no node names of
# its own beyond the taps, ref, vdd, vss and ibias) at a 50 % ref_clk.
# Returns {vcp vcn offset_ps}.
proc lock::control {extra {name lock}} {
    global env
    set channel [start $env(SIGNOFF_DIR) $name [deck "locked control pair" $extra]]
    if {[catch {lindex [search $channel 0.5] 0} result]} {
        stop $channel
        error $result
    }
    stop $channel
    lassign $result vcp vcn offset
    return [list $vcp $vcn [expr {$offset * 1e12}]]
}
