source [file join [file dirname [file normalize [info script]]] phase.tcl]

namespace eval lock {
    variable period 10e-9
    variable common_fraction [expr {5.0 / 9}]

    # held run settings
    # The step is held at 20 ps: at 50 ps the charge of a period scattered by about 0.15 fC
    # (13 ps of tapn7) from one period to the next.
    variable step 20e-12
    variable tolerance 1e-3

    # The charge of a window is taken from 2 ns past its start, after the filter capacitors
    # have taken the charge of a control step (about 1 fC per mV through the sense sources).
    variable skip 2e-9

    # The sense currents ring from one timepoint to the next during a pump pulse, and meas
    # integ takes Simpson's rule over runs of equal steps, which weights alternate points by
    # 4 and 2 and read windows 100 aC away from the trapezoidal charge. The deck integrates
    # the mean sense current on this capacitor instead, with the simulator's own rule.
    variable charge_capacitance 100e-15

    # start controls near the nominal lock of each corner; others start from the middle
    variable starts {tt -0.07 slow_cold 0.0 fast_hot -0.13}
    variable range 0.6
    variable largest_move 0.15

    # tapn7 lateness per volt, a first guess that secants replace
    variable lateness_slope -13e-9

    # pump charge per second of tapn7 lateness near lock, late and early, from the tt windows
    variable late_gain 9e-6
    variable early_gain 4e-6

    # Beyond this lateness the early gain is poor (the charge grows faster), so a charge that
    # points to ref gives ref as the target. Beyond the reach the charge is not used at all
    # and the target is ref.
    variable far 40e-12
    variable reach 300e-12

    # Where three controls in a row leave the charge on one side by more than twice the
    # resolution, the gain is wrong there and the target is put at least a probe past the
    # settled lateness, doubling with every further control up to the largest probe, until a
    # window of the other sign brackets the zero.
    variable probe 10e-12
    variable largest_probe 80e-12

    # The least spread of tapn7 lateness over the last four windows that a fitted charge line
    # needs, and the least charge per second of lateness it may have. A line flatter than a
    # quarter of the early gain comes from a moving line or a bump in the charge and can put
    # its zero hundreds of ps away.
    variable spread 2e-12
    variable least_gain 1e-6

    # Settling ratio of a period at each corner, from power-up windows 2 to 4 of the nominal
    # sample (0.474, 0.42 and 0.50). With a known ratio the settled lateness at power-up is
    # taken from windows 2 and 3, otherwise the ratio is measured over windows 2 to 4. The
    # first window settles faster than the rest and is never used.
    variable ratios {tt 0.47 slow_cold 0.42 fast_hot 0.50}

    # The change from power-up window 2 to 3 over that from window 1 to 2, from the same runs
    # (0.48 to 0.51 in the first five tt samples). At these corners the settled lateness at
    # power-up is taken from windows 1 and 2 with it, and window 3 is not run.
    variable first_ratios {tt 0.49 slow_cold 0.45 fast_hot 0.54}

    # A step that moves tapn7 by this much or more is led by one window at an overshooting
    # control, so that the line arrives settled in the window after it. The first window
    # after a step sees about 14 % of it at tt (a lag of 0.86), and the rest follows the
    # settling ratio.
    variable overshoot_from 10e-12
    variable lag 0.86

    # The charge is nearly flat over some ps on the late side of its zero in some samples, so
    # a target from one side alone can sit 8 ps from the zero. The search ends only with
    # quiet windows of both signs no more than the bracket span apart, and the zero is then
    # taken on the line between them. Lacking one side, the target is put the end probe
    # past the settled lateness, against the charge.
    variable bracket_span 30e-12
    variable end_probe 8e-12

    # The wrap interval from tap7 to tapn0 follows tapn7's lateness about one to one, so the
    # intervals are read only once the last window is this close to its settled value, or
    # after two more windows at the final control.
    variable read_still 2e-12

    # the most windows one duty may take (22 at most in the 30 tt samples)
    variable most_windows 40

    # A control step worth less than this much tapn7 movement ends the search, once the last
    # window is this close to its settled value. The charge lags a moving line by about a
    # window, which puts some 2 ps on the zero-charge lateness when the line moves by 5 ps.
    variable resolution 3e-12
    variable still 5e-12

    # end of the held run so far, and whether it has started
    variable clock_time 0
    variable running 0

    # the command that runs one window; the tests put a model of the loop in its place
    variable runner lock::window
}

proc lock::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# ref_clk pulse with the given duty, first rise at 1 ns
proc lock::clock_wave {duty {level {{vdd}}}} {
    variable period
    number $duty duty
    if {$duty <= 0 || $duty >= 1} {error "duty out of range: $duty"}
    set high [expr {$duty * $period * 1e9 - 0.1}]
    return [format {0 %s 1n 100p 100p %.4gn %.4gn} $level $high [expr {$period * 1e9}]]
}

# The duty of ref_clk in the running deck, read back: alter ignores a vector that holds a
# parameter expression such as {vdd} without a word, so the level goes in as a number.
proc lock::set_duty {channel duty level} {
    variable period
    number $level level
    ask $channel "alter @vclock\[pulse\] = \[ [clock_wave $duty $level] \]"
    set text [ask $channel "print @vclock\[pulse\]"]
    if {![regexp {=\s*\(([^)]*)\)} $text -> values] || [llength $values] != 7} {
        error "no ref_clk pulse read back: [string trim $text]"
    }
    foreach value $values {number $value "ref_clk pulse value"}
    set high [expr {[format %.4g [expr {$duty * $period * 1e9 - 0.1}]] * 1e-9}]
    if {abs([lindex $values 5] - $high) > 1e-13 || abs([lindex $values 1] - $level) > 1e-6} {
        error "ref_clk pulse not altered: $values"
    }
}

proc lock::start_control {corner} {
    variable starts
    if {[dict exists $starts $corner]} {return [dict get $starts $corner]}
    return 0.0
}

proc lock::corner_first_ratio {corner} {
    variable first_ratios
    if {[dict exists $first_ratios $corner]} {return [dict get $first_ratios $corner]}
    return ""
}

proc lock::corner_ratio {corner} {
    variable ratios
    if {[dict exists $ratios $corner]} {return [dict get $ratios $corner]}
    return ""
}

# Control step that puts tapn7 back where it was after a change of ref_clk duty: tapn7's rise
# follows the ref_clk fall through the line, so it moves by the change of high time.
proc lock::duty_move {from to lateness_slope} {
    variable period
    foreach value [list $from $to $lateness_slope] {number $value "duty step input"}
    if {$lateness_slope >= 0} {error "lateness slope $lateness_slope s/V does not fall with the control"}
    return [expr {-($to - $from) * $period / $lateness_slope}]
}

# The pair as the column sees it, from the held difference and the common mode
proc lock::control_pair {control level} {
    variable common_fraction
    number $control control
    number $level level
    set common [expr {$level * $common_fraction}]
    return [list [expr {$common + $control / 2.0}] [expr {$common - $control / 2.0}]]
}

# Lateness change for one window that lands a one-pole line on a step's settled value in the
# window after it, given the last window's deviation from its settled value
proc lock::overshoot {change deviation ratio} {
    variable lag
    foreach value [list $change $deviation $ratio] {number $value "overshoot input"}
    if {$ratio <= 0 || $ratio >= 1} {error "settling ratio out of range: $ratio"}
    return [expr {($change - $ratio ** 2 * $deviation / $lag) / (1.0 - $ratio)}]
}

# Settling ratio of one period from three windows at one control. The held line settles
# as one pole, about 0.46 a period at tt.
proc lock::ratio {first second third} {
    foreach value [list $first $second $third] {number $value "settling value"}
    if {$second == $first} {error "no settling seen: $first, $second, $third"}
    set ratio [expr {double($third - $second) / ($second - $first)}]
    if {$ratio <= 0 || $ratio >= 0.9} {
        error [format "power-up does not settle as one pole: %.4g, %.4g, %.4g" $first $second $third]
    }
    return $ratio
}

# settled value from power-up windows 1 and 2, the third being the given share of the way on
proc lock::power_up_settled {first second share ratio} {
    foreach value [list $first $second $share $ratio] {number $value "power-up value"}
    if {$ratio <= 0 || $ratio >= 1} {error "settling ratio out of range: $ratio"}
    return [expr {$second + $share * ($second - $first) / (1.0 - $ratio)}]
}

# settled value from two windows at one control
proc lock::settled {before after ratio} {
    foreach value [list $before $after $ratio] {number $value "settling value"}
    return [expr {($after - $ratio * $before) / (1.0 - $ratio)}]
}

proc lock::secant_slope {control_a value_a control_b value_b} {
    foreach value [list $control_a $value_a $control_b $value_b] {number $value "secant point"}
    if {$control_a == $control_b} {error "secant points at one control $control_a V"}
    return [expr {double($value_b - $value_a) / ($control_b - $control_a)}]
}

# Lateness of zero pump charge, from one window's lateness and charge. The pump's charge
# per ps of lateness is about twice as large with tapn7 late as with it early, and larger
# again beyond some 40 ps early, so there a charge toward ref gives ref itself.
proc lock::target {lateness charge} {
    variable far
    variable reach
    variable late_gain
    variable early_gain
    foreach value [list $lateness $charge] {number $value "window value"}
    if {abs($lateness) > $reach} {return 0.0}
    if {abs($lateness) > $far && $lateness * $charge > 0} {return 0.0}
    set gain [expr {$charge > 0 ? $late_gain : $early_gain}]
    return [expr {$lateness - $charge / $gain}]
}

# Zero of the charge between the latest quiet windows on either side, each {lateness charge},
# by a straight line through them: the early side has negative charge and lies earlier.
# Returns nothing when the two do not bracket a zero.
proc lock::bracket_target {early late} {
    if {![llength $early] || ![llength $late]} return
    lassign $early early_lateness early_charge
    lassign $late late_lateness late_charge
    foreach value [list {*}$early {*}$late] {number $value "window value"}
    if {$early_charge >= 0 || $late_charge <= 0 || $early_lateness >= $late_lateness} return
    return [expr {$early_lateness - $early_charge * ($late_lateness - $early_lateness) / ($late_charge - $early_charge)}]
}

# The target held inside a bracket of the zero, or pushed at least a probe past the settled
# lateness on the charge's side while no bracket is known
proc lock::bound_target {target settled early late sign probe} {
    foreach value [list $target $settled $sign $probe] {number $value "target input"}
    set inside [bracket_target $early $late]
    if {$inside ne ""} {
        if {$target <= [lindex $early 0] || $target >= [lindex $late 0]} {return $inside}
        return $target
    }
    if {$probe > 0} {
        if {$sign > 0} {return [expr {min($target, $settled - $probe)}]}
        return [expr {max($target, $settled + $probe)}]
    }
    return $target
}

# Lateness of zero charge from a straight line through the last windows near lock, each
# {lateness charge}: the pump's charge per ps differs by more than three to one between the
# corners and the sides of lock, so a fixed gain sends the steps back and forth. Near lock
# means within 40 ps of ref, or of the last window when that lies farther out. Returns
# nothing when the windows do not spread by the given lateness or give no line rising by
# the least gain.
proc lock::fitted_target {windows spread} {
    variable far
    variable least_gain
    set near {}
    set centre [lindex $windows end 0]
    if {abs($centre) <= $far} {set centre 0.0}
    foreach window [lrange $windows end-3 end] {
        lassign $window lateness charge
        foreach value [list $lateness $charge] {number $value "window value"}
        if {abs($lateness - $centre) <= $far} {lappend near [list $lateness $charge]}
    }
    if {[llength $near] < 2} return
    set count [llength $near]
    set mean_lateness [expr {[tcl::mathop::+ {*}[lmap window $near {lindex $window 0}]] / $count}]
    set mean_charge [expr {[tcl::mathop::+ {*}[lmap window $near {lindex $window 1}]] / $count}]
    set across 0.0
    set square 0.0
    foreach window $near {
        lassign $window lateness charge
        set across [expr {$across + ($lateness - $mean_lateness) * ($charge - $mean_charge)}]
        set square [expr {$square + ($lateness - $mean_lateness) ** 2}]
    }
    if {sqrt($square / $count) < $spread || $across < $least_gain * $square} return
    return [expr {$mean_lateness - $mean_charge * $square / $across}]
}

# control step from a settled lateness to a target, held to the largest move:
# {move lateness_change}
proc lock::next_move {settled target lateness_slope} {
    variable largest_move
    foreach value [list $settled $target $lateness_slope] {number $value "step input"}
    if {$lateness_slope >= 0} {error "lateness slope $lateness_slope s/V does not fall with the control"}
    set move [expr {($target - $settled) / $lateness_slope}]
    set move [expr {max(-$largest_move, min($largest_move, $move))}]
    return [list $move [expr {$move * $lateness_slope}]]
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
    variable charge_capacitance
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
    # The control settles in 0.1 ns, so a step is over well inside the skipped part of a window.
    lappend lines \
        "vcontrol control_source 0 dc 0" \
        "rcontrol control_source control 100" \
        "ccontrol control 0 1p" \
        "ehold_p vcp mid_p control 0 0.5" \
        "vsense_p mid_p mid 0" \
        "ehold_n mid mid_n control 0 0.5" \
        "vsense_n mid_n vcn 0" \
        "rcommon mid common 1k" \
        "vcommon common 0 \{vdd * $common_fraction\}"

    # The mean sense current is integrated from 0 V. The node is held at 0 V through the
    # operating point, where the leakage of the pump into 1e13 ohm would put it at kilovolts.
    lappend lines \
        "fcharge_p 0 pump_charge vsense_p 0.5" \
        "fcharge_n 0 pump_charge vsense_n 0.5" \
        "ccharge pump_charge 0 $charge_capacitance" \
        "rcharge pump_charge 0 1e13" \
        ".ic v(pump_charge)=0"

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
        ".save v(ref) v(tapn7) v(vcp) v(vcn) i(vsense_p) i(vsense_n) v(pump_charge)" \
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

# CPU seconds of the simulator so far, from its process record
proc lock::cpu_seconds {channel} {
    set handle [open /proc/[lindex [pid $channel] end]/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle

    # utime and stime, fields 14 and 15 of the record, in ticks of 10 ms
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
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
    ask $channel "alter vcontrol dc = [number $control control]"
}

# the held run from power-up to the first window's start, 6 ns after a ref_clk rise
proc lock::begin {channel} {
    variable step
    variable tolerance
    variable clock_time
    variable running
    set clock_time 6e-9
    ask $channel "option reltol=$tolerance"
    ask $channel "stop when time = $clock_time"

    # the run ends at 1 us, past any search, so that a missed stop cannot run on for hours
    ask $channel "tran $step 1u 0 $step"
    set running 1
}

# Run on by one period, between two pump pulses, and read tapn7's lateness, the pump's
# charge and the ref rise in it. Returns {lateness charge reference}.
proc lock::window {channel control} {
    variable period
    variable skip
    variable clock_time
    variable running
    if {!$running} {error "the held run has not begun"}
    set start [format %.6g $clock_time]
    set clock_time [expr {$clock_time + $period}]
    set end [format %.6g $clock_time]
    apply $channel $control
    ask $channel "stop when time = $end"
    ask $channel "resume"
    set from [format %.6g [expr {$start + $skip}]]
    set text [ask $channel "meas tran charge_from find v(pump_charge) at=$from"]
    append text [ask $channel "meas tran charge_to find v(pump_charge) at=$end"]
    append text [ask $channel "meas tran edge_ref when v(ref)=\$&half rise=1 td=$start"]
    append text [ask $channel "meas tran edge_fb when v(tapn7)=\$&half rise=1 td=$start"]
    lassign [phase::figures $text {charge_from charge_to edge_ref edge_fb}] before after reference feedback
    set charge [charge_between $before $after]
    set lateness [expr {$feedback - $reference}]
    puts [format "lock: %s s, control %.5f V, %.4g C, tapn7 %.1f ps, cpu %.1f s" \
        $end $control $charge [expr {$lateness * 1e12}] [cpu_seconds $channel]]
    return [list $lateness $charge $reference]
}

# pump charge in coulombs between two readings of the integrating capacitor, in volts
proc lock::charge_between {before after} {
    variable charge_capacitance
    number $before "charge reading"
    number $after "charge reading"
    return [expr {($after - $before) * $charge_capacitance}]
}

# one window of the held run at a control, the ref rises of the last two kept in the state
proc lock::run_window {channel stateName control} {
    variable runner
    upvar 1 $stateName state
    lassign [{*}$runner $channel $control] lateness charge reference
    dict set state first_reference [dict get $state reference]
    dict set state reference $reference
    dict incr state count
    return [list $lateness $charge]
}

# Secant lateness slope between the last two settled estimates. A settled estimate can be
# some ps out while the line is still moving, so only a step of at least 20 ps gives a slope,
# and the slope is held within a factor of two of the first guess.
proc lock::update_slope {stateName} {
    variable lateness_slope
    upvar 1 $stateName state
    if {![llength [dict get $state previous]]} return
    lassign [dict get $state previous] control_a lateness_a
    lassign [dict get $state estimate] control_b lateness_b
    if {abs($lateness_b - $lateness_a) < 20e-12} return
    set slope [secant_slope $control_a $lateness_a $control_b $lateness_b]
    set slope [expr {max(2 * $lateness_slope, min(0.5 * $lateness_slope, $slope))}]
    dict set state lateness_slope $slope
}

# Settled estimate at a control from its last two windows. The target is the mean over the
# quiet windows at this control, as the charge of one window scatters by a few ps of
# lateness; a window still moving keeps the target of the last quiet ones, and a charge
# line through the last windows near lock replaces both. Quiet windows on either side of
# the zero bound the target.
proc lock::observe {stateName control before after fresh} {
    variable still
    variable spread
    variable resolution
    variable reach
    variable late_gain
    variable early_gain
    variable probe
    variable largest_probe
    upvar 1 $stateName state
    foreach key {early late side} {
        if {![dict exists $state $key]} {dict set state $key {}}
    }
    set settled [settled [lindex $before 0] [lindex $after 0] [dict get $state ratio]]
    if {$fresh} {dict set state quiet {}}
    dict lappend state windows $after
    set target [target {*}$after]
    lassign $after lateness charge
    set resting [expr {abs($lateness - $settled) < $still}]
    if {$resting} {
        dict lappend state quiet $target
        set quiet [dict get $state quiet]
        set target [expr {[tcl::mathop::+ {*}$quiet] / [llength $quiet]}]
        dict set state trusted $target

        # controls in a row whose quiet windows leave the charge on one side
        set sign [expr {$charge > 0 ? 1 : -1}]
        dict set state [expr {$sign > 0 ? "late" : "early"}] $after
        set side [dict get $state side]
        if {[lindex $side 0] != $sign} {set side [list $sign]}
        if {[lsearch -exact -real [lrange $side 1 end] $control] < 0} {lappend side $control}
        dict set state side $side
    } elseif {[dict exists $state trusted]} {
        set target [dict get $state trusted]
    }
    set fitted [fitted_target [dict get $state windows] $spread]
    if {$fitted ne ""} {set target $fitted}
    set inside [near_bracket $state]
    if {$inside ne ""} {set target $inside}

    # probe past a charge that stays on one side
    set side [dict get $state side]
    set least 0.0
    if {$resting && [llength $side] > 3 && ($charge > 0) == ([lindex $side 0] > 0)} {
        set last_charge [lindex [dict get $state [expr {[lindex $side 0] > 0 ? "late" : "early"}]] 1]
        set gain [expr {$last_charge > 0 ? $late_gain : $early_gain}]
        if {abs($last_charge) / $gain > 2 * $resolution} {
            set least [expr {min($largest_probe, $probe * 2 ** ([llength $side] - 4))}]
        }
    }
    if {[llength $side]} {
        set target [bound_target $target $settled [dict get $state early] [dict get $state late] \
            [lindex $side 0] $least]
    }

    # A target beyond the reach is held at its edge, and the search cannot end there
    dict set state beyond [expr {abs($target) >= $reach}]
    set target [expr {max(-$reach, min($reach, $target))}]
    dict set state last $after
    dict set state estimate [list $control $settled $target]
    dict set state exact 1
    update_slope state
}

# Zero of the charge between a quiet window on either side, each {lateness charge}, on a line
# whose slope changes at the zero from the early gain to the late gain. Returns nothing when
# the two do not bracket a zero.
proc lock::gain_bracket {early late} {
    variable late_gain
    variable early_gain
    if {[bracket_target $early $late] eq ""} return
    set early_distance [expr {-[lindex $early 1] / $early_gain}]
    set late_distance [expr {[lindex $late 1] / $late_gain}]
    return [expr {[lindex $early 0] + $early_distance * ([lindex $late 0] - [lindex $early 0]) \
        / ($early_distance + $late_distance)}]
}

# zero of the charge between the latest quiet windows of either sign, when they lie within
# the bracket span of each other, or the last window's lateness when its charge is zero
proc lock::near_bracket {state} {
    variable bracket_span
    if {[dict exists $state last] && [lindex [dict get $state last] 1] == 0} {
        return [lindex [dict get $state last] 0]
    }
    if {![dict exists $state early] || ![dict exists $state late]} return
    set early [dict get $state early]
    set late [dict get $state late]
    set zero [gain_bracket $early $late]
    if {$zero eq "" || [lindex $late 0] - [lindex $early 0] > $bracket_span} return
    return $zero
}

# One duty of the search, stepping from the settled estimate at the present control until a
# step would move tapn7 by less than the resolution. Each new control is held for two
# windows, and an estimate not yet taken from two windows at its control gets one more.
proc lock::settle {channel state} {
    variable reach
    variable still
    variable resolution
    variable most_windows
    variable overshoot_from
    variable far
    variable end_probe
    variable read_still
    while {1} {
        lassign [dict get $state estimate] control settled target
        lassign [next_move $settled $target [dict get $state lateness_slope]] move change

        # The search ends only on a settled window within reach: a target of ref alone says
        # nothing of the charge, and the charge lags the lateness while the line moves.
        set last [lindex [dict get $state last] 0]
        set quiet [expr {abs($last - $settled) < $still && abs($last) <= $reach}]
        if {[dict exists $state beyond] && [dict get $state beyond]} {set quiet 0}
        if {abs($change) < $resolution && [dict get $state exact] && $quiet} {
            if {[near_bracket $state] eq ""} {
                set sign [expr {[lindex [dict get $state last] 1] > 0 ? -1 : 1}]
                set target [expr {$settled + $sign * $end_probe}]
                lassign [next_move $settled $target [dict get $state lateness_slope]] move change
            } elseif {abs($last - $settled) < $read_still
                    || ([dict exists $state reading] && [dict get $state reading] >= 2)} {
                return $state
            } else {
                dict incr state reading
            }
        }
        set needed [expr {abs($change) < $resolution ? 1 : 2}]

        # The first window after a step lags the one-pole settling, so a second window still
        # far from its settled value gives a biased estimate. One more window at the same
        # control replaces it before the next step.
        set moving [expr {abs($last - $settled) >= $still}]
        if {$needed == 2 && $moving && [dict exists $state stepped] && [dict get $state stepped]} {set needed 1}
        # Beyond 40 ps from ref the gain is poor and the zero comes from a charge line, which
        # needs windows spread along the way, so no lead window is taken there.
        set lead [expr {$needed == 2 && abs($change) >= $overshoot_from && abs($target) <= $far}]
        if {[dict get $state count] + $needed + $lead > $most_windows} {
            error [format "no lock in %d windows: tapn7 settles at %.1f ps, zero charge at %.1f ps, %.5f V" \
                $most_windows [expr {$settled * 1e12}] [expr {$target * 1e12}] $control]
        }
        if {$needed == 1} {
            set before [dict get $state last]
            dict set state stepped 0
        } else {
            dict set state stepped 1
            dict set state reading 0
            dict set state previous [dict get $state estimate]
            if {$lead} {
                lead_window $channel state $control $change [expr {$last - $settled}]
            }
            set control [expr {$control + $move}]
            in_range $control
            set before [run_window $channel state $control]
        }
        set after [run_window $channel state $control]
        observe state $control $before $after [expr {$needed == 2}]
    }
}

proc lock::in_range {control} {
    variable range
    if {abs($control) > $range} {
        error [format "control %.3f V outside the range of %.2f V" $control $range]
    }
}

# one window at the overshooting control ahead of a step, its figures not used
proc lock::lead_window {channel stateName control change deviation} {
    variable largest_move
    upvar 1 $stateName state
    set slope [dict get $state lateness_slope]
    set move [expr {[overshoot $change $deviation [dict get $state ratio]] / $slope}]
    set move [expr {max(-2 * $largest_move, min(2 * $largest_move, $move))}]
    set control [expr {$control + $move}]
    in_range $control
    run_window $channel state $control
}

# The search as the loop takes it, from power-up at the corner's start control, then each
# duty in turn from where the last one ended. Returns one {vcp vcn offset_s} per duty,
# the offset being tapn7's settled rise against ref's at the control of zero net pump
# charge. Each duty hands its last two windows to the caller, the later of the two
# holding the edges launched by the first one's ref rise.
proc lock::search {channel duties {each {}}} {
    variable period
    variable lateness_slope
    variable range
    global env
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    if {![info exists env(SIGNOFF_VDD)]} {error "SIGNOFF_VDD is not set"}
    set level $env(SIGNOFF_VDD)
    set results {}
    set state {}
    foreach duty $duties {
        set_duty $channel $duty $level
        if {![dict size $state]} {
            set control [start_control $corner]
            set state [dict create count 0 reference {} first_reference {} previous {} quiet {} windows {} \
                lateness_slope $lateness_slope]
            apply $channel $control
            begin $channel
            set ratio [corner_ratio $corner]
            set share [corner_first_ratio $corner]
            set windows {}
            for {set k 0} {$k < ($ratio eq "" ? 4 : ($share eq "" ? 3 : 2))} {incr k} {
                lappend windows [run_window $channel state $control]
            }
            if {$ratio eq ""} {
                set ratio [ratio {*}[lmap window [lrange $windows end-2 end] {lindex $window 0}]]
            }
            set last [lindex $windows end]
            if {[llength $windows] == 2} {
                set settled [power_up_settled [lindex $windows 0 0] [lindex $last 0] $share $ratio]
            } else {
                set settled [settled [lindex $windows end-1 0] [lindex $last 0] $ratio]
            }
            dict set state ratio $ratio
            dict set state estimate [list $control $settled [target {*}$last]]
            dict set state exact 1
            dict set state last $last
            dict set state stepped 0
        } else {
            # The new duty moves tapn7 at once, so the control steps by the move that puts it
            # back and the zero-charge lateness of the last duty stays the target: the pump
            # sees no duty. The last duty's windows stay in the charge line for the same reason.
            lassign [dict get $state estimate] control settled target
            set shift [expr {($duty - $previous_duty) * $period}]
            dict set state previous [list $control [expr {$settled + $shift}] $target]
            dict set state trusted $target
            dict set state count 0
            dict set state reading 0
            set move [duty_move $previous_duty $duty [dict get $state lateness_slope]]
            set last [lindex [dict get $state last] 0]
            lead_window $channel state $control [expr {-$shift}] [expr {$last - $settled}]
            set control [expr {$control + $move}]
            in_range $control
            set before [run_window $channel state $control]
            set after [run_window $channel state $control]
            observe state $control $before $after 1
            dict set state stepped 1
        }
        set state [settle $channel $state]
        set previous_duty $duty
        lassign [dict get $state estimate] control settled offset
        puts [format "lock: duty %.1f %%, %d windows, control %.5f V, settled %.1f ps, offset %.1f ps" \
            [expr {$duty * 100}] [dict get $state count] $control [expr {$settled * 1e12}] [expr {$offset * 1e12}]]
        if {$each ne ""} {
            {*}$each $channel $duty $control $offset [dict get $state first_reference]
        }
        lappend results [list {*}[control_pair $control $level] $offset]
    }
    return $results
}

# The locked control pair at a 50 % ref_clk for a bench that starts closed-loop from it, on a
# simulator running a deck from lock::deck: {vcp vcn offset_ps}
proc lock::locked_pair {channel} {
    lassign [lindex [search $channel 0.5] 0] vcp vcn offset
    return [list $vcp $vcn [expr {$offset * 1e12}]]
}

# The same with the deck written and run here, with the caller's load lines (no node names
# of its own beyond the taps, ref, vdd, vss and ibias)
proc lock::control {extra {name lock}} {
    global env
    set channel [start $env(SIGNOFF_DIR) $name [deck "locked control pair" $extra]]
    if {[catch {locked_pair $channel} result]} {
        stop $channel
        error $result
    }
    stop $channel
    return $result
}

# mean lateness and charge of the last windows at one held control: {lateness charge}
proc lock::held_point {windows} {
    if {[llength $windows] < 2} {error "a held point needs two windows or more"}
    set lateness 0.0
    set charge 0.0
    foreach window $windows {
        lassign $window late quantity
        set lateness [expr {$lateness + [number $late "window lateness"]}]
        set charge [expr {$charge + [number $quantity "window charge"]}]
    }
    set count [llength $windows]
    return [list [expr {$lateness / $count}] [expr {$charge / $count}]]
}
