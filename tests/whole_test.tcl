source [file join $::root benches lib whole.tcl]

test whole-windows-later {a window after zero starts low} -body {
    join [whole::windows {{100e-9 200e-9}}]
} -result {0 0 1e-07 0 1.001e-07 {vdd} 2e-07 {vdd} 2.001e-07 0}

test whole-windows-zero {a window from zero starts high, with no repeated time} -body {
    join [whole::windows {{0 1e-6} {2e-6 3.94e-6}}]
} -result {0 {vdd} 1e-06 {vdd} 1.0001e-06 0 2e-06 0 2.0001e-06 {vdd} 3.94e-06 {vdd} 3.9401e-06 0}

test whole-trim-levels {trim code 37 sets bits 0, 2 and 5} -body {
    regexp -all -inline {vtrim\d trim\d_src vss dc \S+} [whole::trim_levels trim 37]
} -result {{vtrim0 trim0_src vss dc {vdd}} {vtrim1 trim1_src vss dc 0} {vtrim2 trim2_src vss dc {vdd}} {vtrim3 trim3_src vss dc 0} {vtrim4 trim4_src vss dc 0} {vtrim5 trim5_src vss dc {vdd}}}

proc read_case {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# the filled row deck

test whole-fill-values {parameters and the image are set, models and cells follow the title} -setup {
    array set saved_signoff [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /runs/header.spice
    set ::env(SIGNOFF_NETLIST) /runs/cells.spice
} -body {
    set text [whole::fill [read_case row_template.sp] {trim 27 vcp_start 0.8123 pd_drop 0.41} /runs/column_logic.vvp]
    set lines [split $text \n]
    list [join [lrange $lines 0 5] |] [lindex $lines 6] [regexp {sim_args=\["column_logic.vvp"\]} $text]
} -cleanup {
    array set ::env [array get saved_signoff]
} -result [list {row template|.include /runs/header.spice|.include /runs/cells.spice|.param trim=27|.param vcp_start=0.8123|.param pd_drop=0.41} ".include $::root/benches/pixel.spice" 1]

test whole-fill-missing {a parameter the deck lacks fails} -setup {
    array set saved_signoff [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /runs/header.spice
    set ::env(SIGNOFF_NETLIST) /runs/cells.spice
} -body {
    whole::fill [read_case row_template.sp] {trim 27 stop_time 4.2e-6} /runs/column_logic.vvp
} -cleanup {
    array set ::env [array get saved_signoff]
} -returnCodes error -result {the deck has 0 lines for parameter stop_time}

test whole-fill-garbled {a value that is not a number fails} -body {
    whole::fill [read_case row_template.sp] {trim {}} /runs/column_logic.vvp
} -returnCodes error -result {parameter trim is not a number: ''}

test whole-fill-no-image {a deck without its Icarus image fails} -setup {
    array set saved_signoff [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /runs/header.spice
    set ::env(SIGNOFF_NETLIST) /runs/cells.spice
} -body {
    whole::fill [string map {sim_args= args=} [read_case row_template.sp]] {trim 27} /runs/column_logic.vvp
} -cleanup {
    array set ::env [array get saved_signoff]
} -returnCodes error -result {the deck has no single Icarus image}

test whole-row-parameters {the row deck has one line for each parameter the bench sets} -body {
    set text [read_case ../../benches/row.sp]
    lmap name {trim vcp_start vcn_start pd_drop ibias_scale stop_time} {
        regexp -all -line "^\\.param $name=\\S+\$" $text
    }
} -result {1 1 1 1 1 1}

test whole-row-logic-ports {the row deck's logic subckt has the ports and vectors of the generator} -body {
    set text [read_case ../../benches/row.sp]
    set generated [logic::column_wrapper 1.8 [file join $::root tests cases row_template.sp]]
    set pattern {\.subckt column_logic ([^\n]*)\n.*alogic \[([^\]]*)\] \[([^\]]*)\]}
    regexp $pattern $text -> ports inputs outputs
    regexp $pattern $generated -> generated_ports generated_inputs generated_outputs
    list [expr {$ports eq $generated_ports}] [expr {$inputs eq $generated_inputs}] [expr {$outputs eq $generated_outputs}]
} -result {1 1 1}

# lock at the row's start

test whole-offset-late {tapn7 125 ps after ref} -body {
    format %.1f [whole::edge_offset 145.000e-9 145.125e-9]
} -result 125.0

test whole-offset-early {tapn7 ahead of ref, and a whole period later, read the same} -body {
    list [format %.1f [whole::edge_offset 145.3183e-9 145.0109e-9]] [format %.1f [whole::edge_offset 145.3183e-9 155.0109e-9]]
} -result {-307.4 -307.4}

test whole-offset-garbled {a missing edge fails} -body {
    whole::edge_offset 145e-9 {}
} -returnCodes error -result {edge time '' is not a number}

test whole-faults-offset {an offset above 40 ps fails either way, 40 ps passes} -body {
    list [llength [whole::row_faults {start_offset_ps 40.0 step_mv 150.0} 150]] \
        [llength [whole::row_faults {start_offset_ps 41.0 step_mv 150.0} 150]] \
        [llength [whole::row_faults {start_offset_ps -41.0 step_mv 150.0} 150]]
} -result {0 1 1}

test whole-faults-step {a step more than 3 mV off either way fails, none is judged without a target} -body {
    list [whole::row_faults {start_offset_ps 0 step_mv 146.9} 150] \
        [llength [whole::row_faults {start_offset_ps 0 step_mv 153.1} 150]] \
        [llength [whole::row_faults {start_offset_ps 0 step_mv 152.9} 150]] \
        [llength [whole::row_faults {start_offset_ps 0 step_mv 0.4}]]
} -result {{{the step on col is 146.90 mV, more than 3 mV from 150 mV}} 1 0 0}

test whole-worst-start {the larger offset in magnitude is kept in either order} -body {
    set a {start_offset_ps -30.0}
    set b {start_offset_ps 12.0}
    list [dict get [whole::worst_start [list $a $b]] start_offset_ps] [dict get [whole::worst_start [list $b $a]] start_offset_ps]
} -result {-30.0 -30.0}

# run figures

test whole-cpu-seconds {the analysis time of a log} -body {
    whole::cpu_seconds [read_case row_rusage.txt]
} -result 95.1193

test whole-cpu-missing {a log without the analysis time fails} -body {
    whole::cpu_seconds "Transient timepoints = 4449"
} -returnCodes error -result {no analysis time in the log}

test whole-child-cpu {children's user and system ticks, not the process's own, past a name with a parenthesis} -body {
    whole::child_cpu "4242 (tcl sh) x) S 1 1 1 0 -1 4194304 103 0 0 0 500 70 1234 66 20 0 1 0"
} -result 13.0

test whole-child-cpu-garbled {a status without child times fails} -body {
    whole::child_cpu "4242 (tclsh) S 1 1"
} -returnCodes error -result {no child times in the process status}

test whole-child-cpu-missing {a text that is not a process status fails} -body {
    whole::child_cpu "no status"
} -returnCodes error -result {no process status}

test whole-child-cpu-own {this process's status reads as a number} -body {
    string is double -strict [whole::child_cpu]
} -result 1

# loads of the open-loop lock search

test whole-front-loads-nominal {the row's cells on ref and a capture load on each tap in order, no extra current at nominal} -setup {
    set saved_scale [array get ::env SIGNOFF_IBIAS_SCALE]
    unset -nocomplain ::env(SIGNOFF_IBIAS_SCALE)
} -body {
    set lines [split [whole::front_loads] \n]
    list [llength $lines] [string match "*/build/logic/column_front_load.spice" [lindex $lines 0]] \
        [string match "*/benches/capture_load.spice" [lindex $lines 1]] [lindex $lines 2] [lindex $lines 3] [lindex $lines end]
} -cleanup {
    array set ::env $saved_scale
} -result {11 1 1 {xfront_load ref vss vss vdd vss column_front_load} {xcapture0 tap0 vdd vss capture_load} {xcapture7 tap7 vdd vss capture_load}}

test whole-front-loads-scaled {3 % low takes 0.3 uA back from the search's 10 uA} -setup {
    set saved_scale [array get ::env SIGNOFF_IBIAS_SCALE]
    set ::env(SIGNOFF_IBIAS_SCALE) 0.97
} -body {
    lindex [split [whole::front_loads] \n] end
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_IBIAS_SCALE)
    array set ::env $saved_scale
} -result {isensor_corner ibias 0 -3e-07}

# sensor bias

test whole-ibias-nominal {nominal current without the corner parameter} -setup {
    set saved_scale [array get ::env SIGNOFF_IBIAS_SCALE]
    unset -nocomplain ::env(SIGNOFF_IBIAS_SCALE)
} -body {
    regexp -inline -line {^isensor .*$} [whole::preamble test {}]
} -cleanup {
    array set ::env $saved_scale
} -result {{isensor ibias vss 1e-05}}

test whole-ibias-scaled {3 % low from the corner parameter} -setup {
    set saved_scale [array get ::env SIGNOFF_IBIAS_SCALE]
    set ::env(SIGNOFF_IBIAS_SCALE) 0.97
} -body {
    regexp -inline -line {^isensor .*$} [whole::preamble test {}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_IBIAS_SCALE)
    array set ::env $saved_scale
} -result {{isensor ibias vss 9.7e-06}}

test whole-ibias-garbled {a scale that is not a positive number fails} -setup {
    set saved_scale [array get ::env SIGNOFF_IBIAS_SCALE]
    set ::env(SIGNOFF_IBIAS_SCALE) 0.97x
} -body {
    whole::ibias_scale
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_IBIAS_SCALE)
    array set ::env $saved_scale
} -returnCodes error -result {ibias_scale '0.97x' is not a positive number}
