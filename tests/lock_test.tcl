source [file join $::root benches lib lock.tcl]

test lock-worst-order "the larger magnitude wins in either order, with its sign" -body {
    list [lock::worst_offset {-12e-12 8e-12}] [lock::worst_offset {8e-12 -12e-12}]
} -result {{1.2e-11 -12e-12} {1.2e-11 -12e-12}}

test lock-worst-empty "no offset is an error" -body {
    lock::worst_offset {}
} -returnCodes error -result {no lock offset}

test lock-worst-garbled "a garbled offset is an error" -body {
    lock::worst_offset {1e-12 x}
} -returnCodes error -match glob -result {offset is not a number*}

test lock-clock-duty "high time follows the duty" -body {
    lock::clock_wave 0.498
} -result {0 {vdd} 1n 100p 100p 4.88n 10n}

test lock-clock-range "a duty outside 0 to 1 is an error" -body {
    lock::clock_wave 1.2
} -returnCodes error -result {duty out of range: 1.2}

# a sign-off environment for building decks, and its restoration
proc deck_environment {} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    return $saved
}

proc restore_environment {saved} {
    array unset ::env SIGNOFF_*
    array set ::env $saved
}

test lock-deck-loads "the caller's loads and the held pair are in the deck" -setup {
    set saved [deck_environment]
} -body {
    set text [lock::deck "lock title" "xload tap3 vss extra_load"]
    list [string match "lock title\n*" $text] \
        [expr {[lsearch -exact [split $text \n] "xload tap3 vss extra_load"] >= 0}] \
        [regexp -line {^ehold_p vcp mid_p control 0 0.5$} $text] \
        [regexp -line {^xpump up upb dn dnb vdd vcp vcn ibias vdd vss charge_pump$} $text]
} -cleanup {
    restore_environment $saved
} -result {1 1 1 1}

test lock-start-corner "a known corner starts near its lock, any other from the middle" -body {
    list [lock::start_control tt] [lock::start_control fast_hot] [lock::start_control nokit_corner]
} -result {-0.07 -0.13 0.0}

test lock-ratio-geometric "a halving sequence settles by one half" -body {
    format %.3f [lock::ratio -300e-12 -150e-12 -75e-12]
} -result 0.500

test lock-ratio-falling "a rising sequence gives the same ratio as a falling one" -body {
    list [format %.3f [lock::ratio 10e-12 50e-12 70e-12]] [format %.3f [lock::ratio 70e-12 30e-12 10e-12]]
} -result {0.500 0.500}

test lock-ratio-growing "a growing deviation is an error" -body {
    lock::ratio 0 10e-12 30e-12
} -returnCodes error -match glob -result {power-up does not settle as one pole*}

test lock-ratio-ringing "a deviation that changes sign is an error" -body {
    lock::ratio 0 10e-12 5e-12
} -returnCodes error -match glob -result {power-up does not settle as one pole*}

test lock-ratio-flat "no settling at all is an error" -body {
    lock::ratio 5e-12 5e-12 5e-12
} -returnCodes error -match glob -result {no settling seen*}

test lock-ratio-garbled "a garbled window is an error" -body {
    lock::ratio 1e-12 {} 3e-12
} -returnCodes error -match glob -result {settling value is not a number*}

test lock-settled-known "two windows of a half-settled step give the final value" -body {
    list [format %.2f [lock::settled 110 60 0.5]] [format %.2f [lock::settled -90 -40 0.5]]
} -result {10.00 10.00}

test lock-settled-garbled "a garbled window is an error" -body {
    lock::settled 110 nan 0.5
} -returnCodes error -match glob -result {settling value is not a number*}

test lock-slope-known "secant slope in either order" -body {
    list [format %.3g [lock::secant_slope -0.07 -5e-12 -0.06 -135e-12]] \
        [format %.3g [lock::secant_slope -0.06 -135e-12 -0.07 -5e-12]]
} -result {-1.3e-08 -1.3e-08}

test lock-slope-one-point "two points at one control are an error" -body {
    lock::secant_slope 0.1 1e-12 0.1 2e-12
} -returnCodes error -match glob -result {secant points at one control*}

test lock-target-late "a late tapn7 with positive charge has its zero charge earlier" -body {
    format %.1f [expr {[lock::target -5e-12 72e-18] * 1e12}]
} -result -13.0

test lock-target-early "an early tapn7 with negative charge takes the early gain" -body {
    format %.1f [expr {[lock::target -33e-12 -80e-18] * 1e12}]
} -result -13.0

test lock-target-far "far from lock the target is ref" -body {
    list [lock::target 60e-12 5e-16] [lock::target -60e-12 -5e-16]
} -result {0.0 0.0}

test lock-target-garbled "a garbled charge is an error" -body {
    lock::target -5e-12 {}
} -returnCodes error -match glob -result {window value is not a number*}

test lock-move-late "a late settled edge steps the control up" -body {
    lassign [lock::next_move 20e-12 -13e-12 -13e-9] move change
    list [format %.5f $move] [format %.1f [expr {$change * 1e12}]]
} -result {0.00254 -33.0}

test lock-move-early "an early settled edge steps the control down" -body {
    lassign [lock::next_move -40e-12 -13e-12 -13e-9] move change
    list [format %.5f $move] [format %.1f [expr {$change * 1e12}]]
} -result {-0.00208 27.0}

test lock-move-largest "a step is held to the largest move" -body {
    lindex [lock::next_move 5e-9 0 -13e-9] 0
} -result 0.15

test lock-move-rising "a lateness that rises with the control is an error" -body {
    lock::next_move 5e-12 0 13e-9
} -returnCodes error -match glob -result {lateness slope * does not fall with the control}

test lock-move-garbled "a garbled target is an error" -body {
    lock::next_move 5e-12 x -13e-9
} -returnCodes error -match glob -result {step input is not a number*}

# a held loop of one pole: settled lateness straight in the control, a charge that grows
# less than half as fast with tapn7 early as with it late, a deviation that shrinks by the
# ratio each window, and a step that lands partly in its own window
namespace eval model {
    variable ratio 0.46
    variable phase 0.85
    variable lock_control -0.0612
    variable lock_lateness -11e-12
    variable lateness_slope -14e-9
    variable charge_gain 8e-6
    variable early_gain 3e-6
    variable lateness_floor 0
    variable windows 0
    variable last_control {}
    variable deviation 0

    # share of a step that settles by a slower pole, and its ratio a window
    variable slow_share 0
    variable slow_ratio 0.85
    variable slow 0
    variable controls {}
}

proc model::lateness {control} {
    variable lock_control
    variable lock_lateness
    variable lateness_slope
    expr {$lock_lateness + $lateness_slope * ($control - $lock_control)}
}

proc model::charge {lateness} {
    variable lock_lateness
    variable charge_gain
    variable early_gain
    variable lateness_floor
    set gain [expr {$lateness < $lock_lateness ? $early_gain : $charge_gain}]
    expr {$gain * ($lateness - $lock_lateness) + $lateness_floor}
}

proc model::window {channel control} {
    variable ratio
    variable phase
    variable windows
    variable last_control
    variable deviation
    variable slow_share
    variable slow_ratio
    variable slow
    variable controls
    if {$last_control eq ""} {set last_control $control}
    set step [expr {[lateness $last_control] - [lateness $control]}]
    set deviation [expr {$ratio * $deviation + $phase * (1 - $slow_share) * $step}]
    set slow [expr {$slow_ratio * $slow + $slow_share * $step}]
    set last_control $control
    lappend controls $control
    incr windows
    set lateness [expr {[lateness $control] + $deviation + $slow}]
    return [list $lateness [charge $lateness] [expr {$windows * 10e-9 + 5e-9}]]
}

# the state after three power-up windows that leave the given deviation
proc model::state {control deviation} {
    variable ratio
    set ::model::windows 3
    set ::model::last_control $control
    set ::model::deviation $deviation
    set ::model::slow 0
    set ::model::controls {}
    set settled [lateness $control]
    set before [expr {$settled + $deviation / $ratio}]
    set after [expr {$settled + $deviation}]
    return [dict create count 3 reference 3.5e-8 first_reference 2.5e-8 previous {} ratio $ratio \
        estimate [list $control [lock::settled $before $after $ratio] [lock::target $after [charge $after]]] \
        exact 1 last [list $after [charge $after]] lateness_slope -13e-9]
}

test lock-settle-model "the search finds the zero of a one-pole loop from 10 mV away" -setup {
    set runner_saved $lock::runner
    set lock::runner model::window
} -body {
    set state [lock::settle {} [model::state -0.0512 -40e-12]]
    lassign [dict get $state estimate] control settled offset
    list [expr {abs($control - $model::lock_control) < 0.2e-3}] \
        [format %.0f [expr {$offset * 1e12}]] [expr {[dict get $state count] <= $lock::most_windows}] \
        [expr {abs([dict get $state first_reference] - [dict get $state reference] + 10e-9) < 1e-15}]
} -cleanup {
    set lock::runner $runner_saved
} -result {1 -11 1 1}

test lock-settle-slow-side "the same zero from the slow side" -setup {
    set runner_saved $lock::runner
    set lock::runner model::window
} -body {
    set state [lock::settle {} [model::state -0.0712 30e-12]]
    lassign [dict get $state estimate] control
    expr {abs($control - $model::lock_control) < 0.2e-3}
} -cleanup {
    set lock::runner $runner_saved
} -result 1

test lock-settle-no-zero "a pump that always charges ends the search with an error" -setup {
    set runner_saved $lock::runner
    set lock::runner model::window
    set model::lateness_floor 5e-15
} -body {
    lock::settle {} [model::state -0.0612 0]
} -cleanup {
    set lock::runner $runner_saved
    set model::lateness_floor 0
} -returnCodes error -match glob -result {no lock in 40 windows*}

proc fake_simulator {args} {
    set script [file join $::root tests cases lock_simulator.tcl]
    set channel [open "|[list [info nameofexecutable] $script {*}$args] 2>@1" r+]
    fconfigure $channel -buffering line
    return $channel
}

test lock-window-read "a window reads lateness, mean charge and the ref rise" -setup {
    set channel [fake_simulator charge_from=-0.0015 charge_to=0.0 edge_ref=1.12e-08 edge_fb=1.1e-08]
    set lock::running 1
    set lock::clock_time 6e-9
} -body {
    lassign [lock::window $channel -0.07] lateness charge reference
    list [format %.1f [expr {$lateness * 1e12}]] [format %.3g $charge] $reference [format %.3g $lock::clock_time]
} -cleanup {
    lock::stop $channel
    set lock::running 0
} -result {-200.0 1.5e-16 1.12e-08 1.6e-08}

test lock-charge-known "a rise of 1.5 mV on the integrating capacitor is 150 aC" -body {
    format %.3g [lock::charge_between 0.0125 0.014]
} -result 1.5e-16

test lock-charge-sign "a falling reading is a negative charge" -body {
    format %.3g [lock::charge_between 0.014 0.0125]
} -result -1.5e-16

test lock-charge-garbled "a garbled reading is an error" -body {
    lock::charge_between 0.0125 {}
} -returnCodes error -match glob -result {charge reading is not a number*}

test lock-deck-charge "the deck integrates the mean sense current on its capacitor" -setup {
    set saved [deck_environment]
} -body {
    set text [lock::deck "lock title" ""]
    list [regexp -line {^fcharge_p 0 pump_charge vsense_p 0.5$} $text] \
        [regexp -line {^fcharge_n 0 pump_charge vsense_n 0.5$} $text] \
        [regexp -line {^ccharge pump_charge 0 100e-15$} $text] \
        [regexp -line {^\.save .* v\(pump_charge\)} $text]
} -cleanup {
    restore_environment $saved
} -result {1 1 1 1}

test lock-window-failed-measure "a measure with no value is an error" -setup {
    set channel [fake_simulator charge_from=-0.0015 charge_to=0.0 edge_ref=1.12e-08]
    set lock::running 1
    set lock::clock_time 6e-9
} -body {
    lock::window $channel -0.07
} -cleanup {
    lock::stop $channel
    set lock::running 0
} -returnCodes error -result {no value for edge_fb}

test lock-window-garbled "a garbled charge is an error" -setup {
    set channel [fake_simulator charge_from=nan charge_to=0.0 edge_ref=1.12e-08 edge_fb=1.1e-08]
    set lock::running 1
    set lock::clock_time 6e-9
} -body {
    lock::window $channel -0.07
} -cleanup {
    lock::stop $channel
    set lock::running 0
} -returnCodes error -match glob -result {charge_from is not a number*}

test lock-window-not-begun "a window before the held run has begun is an error" -body {
    lock::window {} -0.07
} -returnCodes error -result {the held run has not begun}

test lock-clock-level "a numeric level for alter" -body {
    lock::clock_wave 0.502 1.71
} -result {0 1.71 1n 100p 100p 4.92n 10n}

test lock-duty-read-back "an altered pulse that reads back is accepted" -setup {
    set channel [fake_simulator "print=0 1.8 1e-09 1e-10 1e-10 4.88e-09 1e-08"]
} -body {
    lock::set_duty $channel 0.498 1.8
} -cleanup {
    lock::stop $channel
} -result {}

test lock-duty-ignored "a pulse left at its old high time is an error" -setup {
    set channel [fake_simulator "print=0 1.8 1e-09 1e-10 1e-10 4.9e-09 1e-08"]
} -body {
    lock::set_duty $channel 0.498 1.8
} -cleanup {
    lock::stop $channel
} -returnCodes error -match glob -result {ref_clk pulse not altered*}

test lock-duty-level "a pulse at another level is an error" -setup {
    set channel [fake_simulator "print=0 1.71 1e-09 1e-10 1e-10 4.88e-09 1e-08"]
} -body {
    lock::set_duty $channel 0.498 1.8
} -cleanup {
    lock::stop $channel
} -returnCodes error -match glob -result {ref_clk pulse not altered*}

test lock-duty-unread "no pulse read back is an error" -setup {
    set channel [fake_simulator]
} -body {
    lock::set_duty $channel 0.498 1.8
} -cleanup {
    lock::stop $channel
} -returnCodes error -match glob -result {no ref_clk pulse read back*}

test lock-duty-garbled "a garbled pulse is an error" -setup {
    set channel [fake_simulator "print=0 1.8 1e-09 1e-10 x 4.88e-09 1e-08"]
} -body {
    lock::set_duty $channel 0.498 1.8
} -cleanup {
    lock::stop $channel
} -returnCodes error -match glob -result {ref_clk pulse value is not a number*}

test lock-fit-line "a straight charge line through four windows crosses zero at its lateness" -body {
    set windows {{-20e-12 -63e-18} {-10e-12 27e-18} {-16e-12 -27e-18} {-6e-12 63e-18}}
    format %.1f [expr {[lock::fitted_target $windows 2e-12] * 1e12}]
} -result -13.0

test lock-fit-order "the same zero with the windows reversed" -body {
    set windows {{-6e-12 63e-18} {-16e-12 -27e-18} {-10e-12 27e-18} {-20e-12 -63e-18}}
    format %.1f [expr {[lock::fitted_target $windows 2e-12] * 1e12}]
} -result -13.0

test lock-fit-last-four "only the last four windows count, and far ones not at all" -body {
    set windows {{-30e-12 5e-15} {-20e-12 -63e-18} {-10e-12 27e-18} {300e-12 1e-15} {-6e-12 63e-18}}
    format %.1f [expr {[lock::fitted_target $windows 2e-12] * 1e12}]
} -result -13.0

test lock-fit-narrow "windows within the spread give no line" -body {
    lock::fitted_target {{-12e-12 9e-18} {-11e-12 18e-18} {-12.5e-12 4e-18}} 2e-12
} -result {}

test lock-fit-falling "a falling charge line is no line" -body {
    lock::fitted_target {{-20e-12 63e-18} {-6e-12 -63e-18}} 2e-12
} -result {}

test lock-fit-garbled "a garbled window is an error" -body {
    lock::fitted_target {{-20e-12 63e-18} {-6e-12 nan}} 2e-12
} -returnCodes error -match glob -result {window value is not a number*}

test lock-ratio-corner "a known corner has its settling ratio, any other none" -body {
    list [lock::corner_ratio tt] [lock::corner_ratio slow_cold] [lock::corner_ratio nokit_corner]
} -result {0.47 0.42 {}}

test lock-duty-move "a longer high time steps the control up by its share of the slope" -body {
    list [format %.5f [lock::duty_move 0.498 0.502 -13e-9]] [format %.5f [lock::duty_move 0.502 0.498 -13e-9]]
} -result {0.00308 -0.00308}

test lock-duty-move-rising "a lateness that rises with the control is an error" -body {
    lock::duty_move 0.498 0.502 13e-9
} -returnCodes error -match glob -result {lateness slope * does not fall with the control}

test lock-pair-known "the pair sits about the pump's reference level, vcp above by half the difference" -body {
    lmap value [lock::control_pair -0.07 1.8] {format %.4f $value}
} -result {0.9650 1.0350}

test lock-pair-garbled "a garbled control is an error" -body {
    lock::control_pair {} 1.8
} -returnCodes error -match glob -result {control is not a number*}

proc locked_pair_case {args} {
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 1.8
    set channel [fake_simulator "print=0 1.8 1e-09 1e-10 1e-10 4.9e-09 1e-08" {*}$args]
    set code [catch {lock::locked_pair $channel} result]
    lock::stop $channel
    set lock::running 0
    array unset ::env SIGNOFF_*
    array set ::env [array get saved]
    return -code $code $result
}

test lock-locked-pair "a loop settled at zero charge returns its pair and offset" -body {
    lmap value [locked_pair_case charge_from=0.1 charge_to=0.1 edge_ref=1.12e-08 edge_fb=1.1188e-08] {format %.4f $value}
} -result {0.9650 1.0350 -12.0000}

test lock-locked-pair-late "a late tapn7 gives a positive offset" -body {
    format %.1f [lindex [locked_pair_case charge_from=0.1 charge_to=0.1 edge_ref=1.12e-08 edge_fb=1.1208e-08] 2]
} -result 8.0

test lock-locked-pair-no-lock "a charge that never changes ends the search with an error" -body {
    locked_pair_case charge_from=0.1 charge_to=0.101 edge_ref=1.12e-08 edge_fb=1.1188e-08
} -returnCodes error -match glob -result {no lock in 40 windows*}

test lock-locked-pair-unread "a window with no tapn7 edge is an error" -body {
    locked_pair_case charge_from=0.1 charge_to=0.1 edge_ref=1.12e-08
} -returnCodes error -result {no value for edge_fb}

test lock-cpu-known "the simulator's CPU time is a number of seconds" -setup {
    set channel [fake_simulator]
} -body {
    set seconds [lock::cpu_seconds $channel]
    expr {[string is double -strict $seconds] && $seconds >= 0 && $seconds < 60}
} -cleanup {
    lock::stop $channel
} -result 1

test lock-target-far-away "far from lock a charge that points away from ref takes the gain" -body {
    list [format %.1f [expr {[lock::target -60e-12 36e-18] * 1e12}]] \
        [format %.1f [expr {[lock::target 60e-12 -40e-18] * 1e12}]] [lock::target -400e-12 -1e-15]
} -result {-64.0 70.0 0.0}

test lock-bracket-known "a zero between quiet windows on either side, by a straight line" -body {
    format %.1f [expr {[lock::bracket_target {-80e-12 -200e-18} {-30e-12 50e-18}] * 1e12}]
} -result -40.0

test lock-bracket-none "windows on one side, or out of order, bracket nothing" -body {
    list [lock::bracket_target {} {-30e-12 50e-18}] [lock::bracket_target {-80e-12 -200e-18} {}] \
        [lock::bracket_target {-20e-12 -200e-18} {-30e-12 50e-18}] \
        [lock::bracket_target {-80e-12 200e-18} {-30e-12 50e-18}]
} -result {{} {} {} {}}

test lock-bracket-garbled "a garbled window is an error" -body {
    lock::bracket_target {-80e-12 x} {-30e-12 50e-18}
} -returnCodes error -match glob -result {window value is not a number*}

test lock-bound-inside "a target inside the bracket stands, one outside goes to its line" -body {
    set early {-80e-12 -200e-18}
    set late {-30e-12 50e-18}
    list [format %.1f [expr {[lock::bound_target -50e-12 -30e-12 $early $late 1 0] * 1e12}]] \
        [format %.1f [expr {[lock::bound_target -20e-12 -30e-12 $early $late 1 0] * 1e12}]] \
        [format %.1f [expr {[lock::bound_target -90e-12 -30e-12 $early $late 1 0] * 1e12}]]
} -result {-50.0 -40.0 -40.0}

test lock-bound-probe "with no bracket the target is at least a probe past the settled lateness" -body {
    list [format %.1f [expr {[lock::bound_target -25e-12 -20e-12 {} {-20e-12 80e-18} 1 20e-12] * 1e12}]] \
        [format %.1f [expr {[lock::bound_target -50e-12 -20e-12 {} {-20e-12 80e-18} 1 20e-12] * 1e12}]] \
        [format %.1f [expr {[lock::bound_target 15e-12 10e-12 {10e-12 -80e-18} {} -1 20e-12] * 1e12}]] \
        [format %.1f [expr {[lock::bound_target -25e-12 -20e-12 {} {-20e-12 80e-18} 1 0] * 1e12}]]
} -result {-40.0 -50.0 30.0 -25.0}

# the model loop started with tapn7 10 ps early of ref, its zero charge far on either side
proc far_case {lock_lateness args} {
    set saved [lmap name {lock_lateness charge_gain early_gain} {set model::$name}]
    set model::lock_lateness $lock_lateness
    foreach {name value} $args {set model::$name $value}
    set runner_saved $lock::runner
    set lock::runner model::window
    set start [expr {$model::lock_control + (-10e-12 - $lock_lateness) / $model::lateness_slope}]
    set code [catch {lock::settle {} [model::state $start -40e-12]} state]
    set lock::runner $runner_saved
    foreach name {lock_lateness charge_gain early_gain} value $saved {set model::$name $value}
    if {$code} {return -code error $state}
    lassign [dict get $state estimate] control settled offset
    return [list [format %.0f [expr {$offset * 1e11}]] [expr {abs($offset - $lock_lateness) < $lock::resolution}] \
        [expr {abs($control - $model::lock_control) < 0.3e-3}]]
}

test lock-settle-far-late "a zero charge 70 ps late is found and returned" -body {
    far_case 70e-12
} -result {7 1 1}

test lock-settle-far-early "a zero charge 70 ps early is found and returned" -body {
    far_case -70e-12
} -result {-7 1 1}

test lock-settle-far-weak "the same with a pump half as strong as its gain estimate" -body {
    list [far_case 70e-12 charge_gain 4e-6 early_gain 1.5e-6] [far_case -70e-12 charge_gain 4e-6 early_gain 1.5e-6]
} -result {{7 1 1} {-7 1 1}}

test lock-overshoot-known "a settled line is led by the step over one less the ratio" -body {
    list [format %.1f [expr {[lock::overshoot 40e-12 0 0.5] * 1e12}]] \
        [format %.1f [expr {[lock::overshoot -40e-12 0 0.5] * 1e12}]]
} -result {80.0 -80.0}

test lock-overshoot-deviation "a line still short of its settled value is led less far" -body {
    list [format %.2f [expr {[lock::overshoot 40e-12 -20e-12 0.5] * 1e12}]] \
        [format %.2f [expr {[lock::overshoot 40e-12 20e-12 0.5] * 1e12}]]
} -result {91.63 68.37}

test lock-overshoot-ratio "a ratio outside 0 to 1 is an error" -body {
    lock::overshoot 40e-12 0 1.2
} -returnCodes error -result {settling ratio out of range: 1.2}

test lock-overshoot-garbled "a garbled deviation is an error" -body {
    lock::overshoot 40e-12 nan 0.5
} -returnCodes error -match glob -result {overshoot input is not a number*}

# the model loop settled at one control, then stepped by 100 ps of lateness with and
# without a lead window: tapn7's distance from its new settled value in the next window
proc lead_case {lead} {
    set runner_saved $lock::runner
    set lock::runner model::window
    set state [model::state -0.0612 0]
    set target [expr {[model::lateness -0.0612] - 100e-12}]
    set control [expr {-0.0612 + 100e-12 / 13e-9}]
    set slope_saved $model::lateness_slope
    set model::lateness_slope -13e-9
    if {$lead} {lock::lead_window {} state -0.0612 -100e-12 0}
    lassign [lock::run_window {} state $control] lateness
    set distance [expr {($lateness - [model::lateness $control]) * 1e12}]
    set model::lateness_slope $slope_saved
    set lock::runner $runner_saved
    return [format %.0f $distance]
}

test lock-lead-lands "a lead window brings the line within a ps of its new value" -body {
    list [lead_case 1] [lead_case 0]
} -result {0 85}

test lock-power-up-known "windows 1 and 2 of a halving power-up give its settled value from either side" -body {
    list [format %.1f [expr {[lock::power_up_settled -400e-12 -260e-12 0.5 0.5] * 1e12}]] \
        [format %.1f [expr {[lock::power_up_settled 400e-12 260e-12 0.5 0.5] * 1e12}]] \
        [format %.1f [expr {[lock::power_up_settled -400e-12 -260e-12 0.25 0.5] * 1e12}]]
} -result {-120.0 120.0 -190.0}

test lock-power-up-ratio "a ratio outside 0 to 1 is an error" -body {
    lock::power_up_settled -400e-12 -260e-12 0.5 1
} -returnCodes error -result {settling ratio out of range: 1}

test lock-power-up-garbled "a garbled window is an error" -body {
    lock::power_up_settled -400e-12 {} 0.5 0.5
} -returnCodes error -match glob -result {power-up value is not a number*}

test lock-first-ratio-corner "a known corner has its power-up share, any other none" -body {
    list [lock::corner_first_ratio tt] [lock::corner_first_ratio fast_hot] [lock::corner_first_ratio nokit_corner]
} -result {0.49 0.54 {}}

test lock-gain-bracket-known "the zero between two sides sits by their charges over each side's gain" -body {
    format %.2f [expr {[lock::gain_bracket {-14e-12 -40e-18} {-6e-12 36e-18}] * 1e12}]
} -result -8.29

test lock-gain-bracket-sides "windows on one side, or out of order, bracket nothing" -body {
    list [lock::gain_bracket {-6e-12 36e-18} {-14e-12 -40e-18}] [lock::gain_bracket {-14e-12 40e-18} {-6e-12 36e-18}] \
        [lock::gain_bracket {} {-6e-12 36e-18}]
} -result {{} {} {}}

test lock-gain-bracket-garbled "a garbled window is an error" -body {
    lock::gain_bracket {-14e-12 x} {-6e-12 36e-18}
} -returnCodes error -match glob -result {window value is not a number*}

test lock-near-bracket-span "a bracket wider than its span gives no zero, a narrow one does" -body {
    list [lock::near_bracket {early {-40e-12 -40e-18} late {-6e-12 36e-18} last {-6e-12 36e-18}}] \
        [format %.2f [expr {[lock::near_bracket {early {-14e-12 -40e-18} late {-6e-12 36e-18} last {-6e-12 36e-18}}] * 1e12}]]
} -result {{} -8.29}

test lock-near-bracket-zero "a last window of no charge is the zero itself" -body {
    format %.1f [expr {[lock::near_bracket {last {-3e-12 0}}] * 1e12}]
} -result -3.0

test lock-settle-both-sides "the model search ends with quiet windows on both sides of its zero" -setup {
    set runner_saved $lock::runner
    set lock::runner model::window
} -body {
    set state [lock::settle {} [model::state -0.0512 -40e-12]]
    list [expr {[lindex [dict get $state early] 1] < 0}] [expr {[lindex [dict get $state late] 1] > 0}] \
        [format %.0f [expr {[lindex [dict get $state estimate] 2] * 1e12}]]
} -cleanup {
    set lock::runner $runner_saved
} -result {1 1 -11}

test lock-settle-read-still "the model search ends with its last window within 1.5 ps of the settled lateness" -setup {
    set runner_saved $lock::runner
    set lock::runner model::window
} -body {
    set result {}
    foreach {start deviation} {-0.0712 30e-12 -0.0362 -300e-12} {
        set state [lock::settle {} [model::state $start $deviation]]
        lassign [dict get $state estimate] control settled
        lappend result [expr {abs([lindex [dict get $state last] 0] - $settled) < 1.5e-12}]
    }
    set result
} -cleanup {
    set lock::runner $runner_saved
} -result {1 1}

test lock-held-point "mean lateness and charge of the last windows, signs kept" -body {
    lmap value [lock::held_point {{-20e-12 -100e-18 0} {-10e-12 50e-18 0}}] {format %.3g $value}
} -result {-1.5e-11 -2.5e-17}

test lock-held-point-one "one window is not a held point" -body {
    lock::held_point {{-20e-12 -100e-18 0}}
} -returnCodes error -result {a held point needs two windows or more}

test lock-held-point-garbled "a garbled charge is an error" -body {
    lock::held_point {{-20e-12 nan 0} {-10e-12 50e-18 0}}
} -returnCodes error -result {window charge is not a number: 'nan'}
