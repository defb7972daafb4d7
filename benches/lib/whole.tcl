namespace eval whole {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable period 10e-9

    # code_valid rises 423 reference cycles after reset release, at about 4.27 us
    variable row_stop 4.31e-6
}

# models, corner, cells and the hierarchy above them
proc whole::preamble {title files} {
    variable root
    global env
    set lines [list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)"]
    foreach file $files {
        lappend lines ".include $root/$file"
    }
    lappend lines "vsupply vdd 0 dc \{vdd\}" "vground vss 0 0" "vpixel vpix 0 dc \{vpix\}"

    # KLU gave the same span code as the default solver in 0.65 of the time
    lappend lines ".option klu"

    # sensor bias: 10 uA drawn from the IP's diode
    lappend lines "isensor ibias vss [format %.6g [expr {10e-6 * [ibias_scale]}]]" "rsensor ibias vss 100meg"
    return [join $lines \n]
}

# sensor current against its nominal, from the corner's ibias_scale where signoff gives one
proc whole::ibias_scale {} {
    global env
    if {![info exists env(SIGNOFF_IBIAS_SCALE)]} {return 1}
    set scale $env(SIGNOFF_IBIAS_SCALE)
    if {![string is double -strict $scale] || $scale <= 0} {
        error "ibias_scale '$scale' is not a positive number"
    }
    return $scale
}

# a control from a bench waveform through an hd buffer, as the controller would drive it
proc whole::driven {name points} {
    set pwl [join $points " "]
    return [join [list \
        "v${name}_src ${name}_src vss pwl($pwl)" \
        "r${name}_src ${name}_src ${name}_in 1k" \
        "x${name}_drive ${name}_in vss vss vdd vdd $name sky130_fd_sc_hd__buf_2"] \n]
}

# waveform points for a level that is high over the given windows, in seconds
proc whole::windows {windows {edge 100e-12}} {
    set points {}
    foreach window $windows {
        lassign $window rise fall
        if {$rise == 0 && ![llength $points]} {
            lappend points 0 \{vdd\}
        } else {
            if {![llength $points]} {lappend points 0 0}
            lappend points [format %.9g $rise] 0 [format %.9g [expr {$rise + $edge}]] \{vdd\}
        }
        lappend points [format %.9g $fall] \{vdd\} [format %.9g [expr {$fall + $edge}]] 0
    }
    return $points
}

# static trim levels
proc whole::trim_levels {prefix trim} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {($trim >> $bit) & 1 ? "\{vdd\}" : "0"}]
        lappend lines "v${prefix}$bit ${prefix}${bit}_src vss dc $level" "r${prefix}$bit ${prefix}${bit}_src ${prefix}$bit 1k"
    }
    return [join $lines \n]
}

# calibration references from the sensor, with their source resistance
proc whole::references {} {
    return [join {
        "vcal_high high_src vss dc 1.2"
        "rcal_high high_src vcal_hi 100"
        "vcal_low low_src vss dc 0.6"
        "rcal_low low_src vcal_lo 100"
    } \n]
}

# 100 MHz reference, 100 ps edges, through 50 ohm
proc whole::reference_clock {{delay 5e-9}} {
    return [join [list \
        "vref_src ref_src vss pulse(0 \{vdd\} [format %.4g $delay] 100p 100p 4.9n 10n)" \
        "rref_src ref_src ref_clk 50"] \n]
}

# the ramp generator, comparator and calibration switches converting the
# calibration span (vcal_hi at the auto-zero, vcal_lo as the signal) at one trim;
# the column line and its load are attached with no row selected
#
# The stops are read at the comparator, so column_front stays disarmed with ref
# low, and only its cells on stop and ref are kept as the load: the whole cell
# gave the same stops to 1 ps at slow_cold trim 53 in 1.8 times the CPU.
proc whole::span_deck {trim} {
    set lines [list [preamble "span conversion at trim $trim" {build/logic/column_front_load.spice benches/pixel.spice}]]
    lappend lines [references] [trim_levels trim $trim]
    lappend lines [driven az [windows {{0 400e-9}}]]
    lappend lines [driven ramp_rst [windows {{0 100e-9} {440e-9 460e-9} {760e-9 1060e-9}}]]
    lappend lines [driven ramp_run [windows {{100e-9 260e-9} {460e-9 760e-9} {1060e-9 3940e-9}}]]
    lappend lines [driven cal_hi [windows {{0 765e-9}}]]
    lappend lines [driven cal_lo [windows {{770e-9 3940e-9}}]]
    lappend lines \
        "xramp trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run ramp ibias vdd vss ramp_gen" \
        "xcal col cal_hi cal_lo vcal_hi vcal_lo vdd vss cal_switch" \
        "xcomparator col ramp az stop ibias vdd vss comparator" \
        "xfront_load vss stop vss vdd vss column_front_load" \
        "xpixel col vss vss vss vss vpix vdd vss pixel" \
        ".tran 0.5n 3.95u" \
        ".control" \
        "set num_threads=1" \
        "save v(ramp_run) v(stop)" \
        "run" \
        "let signal_stop = -1" \
        "meas tran reset_start when v(ramp_run)=0.9 rise=2" \
        "meas tran signal_start when v(ramp_run)=0.9 rise=3" \
        "meas tran reset_stop when v(stop)=0.9 rise=1 from=470n" \
        "meas tran signal_stop when v(stop)=0.9 rise=1 from=1070n" \
        {echo "reset_start_s = $&reset_start"} \
        {echo "signal_start_s = $&signal_start"} \
        {echo "reset_stop_s = $&reset_stop"} \
        {echo "signal_stop_s = $&signal_stop"} \
        ".endc" ".end"
    return [join $lines \n]
}

# column_front's loads on ref and the taps as the row has them, for the
# open-loop lock search, and the sensor current of the corner where it is not
# the search's own 10 uA
proc whole::front_loads {} {
    variable root
    set lines [list ".include $root/build/logic/column_front_load.spice" \
        ".include $root/benches/capture_load.spice" \
        "xfront_load ref vss vss vdd vss column_front_load"]
    for {set tap 0} {$tap < 8} {incr tap} {
        lappend lines "xcapture$tap tap$tap vdd vss capture_load"
    }
    set scale [ibias_scale]
    if {$scale != 1} {
        lappend lines "isensor_corner ibias 0 [format %.6g [expr {10e-6 * ($scale - 1)}]]"
    }
    return [join $lines \n]
}

# the whole column from the locked control pair, one row, until code_valid
proc whole::row_deck {trim control pd_drop image stop_time} {
    variable root
    lassign $control vcp vcn
    set handle [open $root/benches/row.sp]
    set template [read $handle]
    close $handle
    return [fill $template [dict create trim $trim vcp_start $vcp vcn_start $vcn pd_drop $pd_drop \
        ibias_scale [ibias_scale] stop_time $stop_time] $image]
}

# A deck with its bench parameters, project paths and the Icarus image set, and
# the corner's models and cells included after the title. Each parameter must
# have exactly one line of its own in the deck.
proc whole::fill {template values image} {
    variable root
    global env
    foreach {name value} $values {
        if {![string is double -strict $value]} {error "parameter $name is not a number: '$value'"}
        set count [regsub -all -line "^\\.param $name=\\S+\$" $template ".param $name=$value" template]
        if {$count != 1} {error "the deck has $count lines for parameter $name"}
    }
    if {[regsub -all {sim_args=\["[^"]*"\]} $template "sim_args=\[\"[file tail $image]\"\]" template] != 1} {
        error "the deck has no single Icarus image"
    }
    if {![regexp {^([^\n]*)\n(.*)$} $template -> title body]} {error "the deck has no title"}
    return [join [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        [string map [list \$ROOT $root] $body]] \n]
}

# pixel and column line alone, strobed by the logic, to find the photodiode charge of a step
proc whole::settle_deck {pd_drop image} {
    global env
    set lines [list [preamble "pixel step at drop $pd_drop" {benches/pixel.spice}]]
    lappend lines [reference_clock] [trim_levels trim_in 0]
    lappend lines "vtrim_load trim_load vss 0"
    lappend lines [driven rst_n [windows {{30e-9 1e-3}}]]
    lappend lines [driven row_start [windows {{0 1e-3}}]]
    lappend lines [driven sel [windows {{0 1e-3}}]]
    lappend lines [logic::column_wrapper $env(SIGNOFF_VDD) $image]
    lappend lines \
        "xlogic ref_clk rst_n row_start trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_load vss" \
        "+ vss vss vss vss vss vss vss vss" \
        "+ start trim0 trim1 trim2 trim3 trim4 trim5 ramp_rst ramp_run az cal_hi cal_lo pix_rst pix_tx load_en clr arm" \
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code_valid ready vdd vss column_logic" \
        "xpixel col pix_rst pix_tx sel load_en vpix vdd vss pixel" \
        ".ic v(xpixel.pd)=\{vpix * 2 / 3 - $pd_drop\}" \
        ".csparam half=\{vdd / 2\}" \
        ".control" \
        "set num_threads=1" \
        "save v(col) v(arm)" \
        "tran 0.5n 4.5u" \
        "meas tran reset_level find v(col) when v(arm)=\$&half fall=1" \
        "meas tran signal_level find v(col) when v(arm)=\$&half fall=2" \
        {echo "reset_level_v = $&reset_level"} \
        {echo "signal_level_v = $&signal_level"} \
        "rusage time" \
        ".endc" ".end"
    return [join $lines \n]
}

# one span conversion: the code from the crossing times, a missing signal stop as full scale
proc whole::span_code {trim} {
    global env
    set deck [ngspice::write $env(SIGNOFF_DIR)/span_$trim.sp [span_deck $trim]]
    set figures [ngspice::figures [ngspice::run $deck $env(SIGNOFF_DIR)/span_$trim.log]]
    lassign [ngspice::require $figures reset_start_s reset_stop_s signal_start_s signal_stop_s] \
        reset_start reset_stop signal_start signal_stop
    if {$signal_stop < 0} {
        set code 4608.0
    } else {
        set code [cds::pair_code $reset_start $reset_stop $signal_start $signal_stop]
    }
    puts "span trim $trim: [format %.2f $code]"
    return $code
}

# CPU seconds of a run's analysis, from the rusage line of its log
proc whole::cpu_seconds {text} {
    if {![regexp -line {^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$} $text -> seconds]
            || ![string is double -strict $seconds]} {
        error "no analysis time in the log"
    }
    return $seconds
}

# CPU seconds of the finished child processes, from the text of /proc/self/stat
proc whole::child_cpu {{text {}}} {
    if {$text eq ""} {
        set handle [open /proc/self/stat]
        set text [read $handle]
        close $handle
    }
    set close [string last ")" $text]
    if {$close < 0} {error "no process status"}
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    lassign [lrange $fields 13 14] user system
    if {![string is entier -strict $user] || ![string is entier -strict $system]} {
        error "no child times in the process status"
    }
    return [expr {($user + $system) / 100.0}]
}

# CPU seconds a command's children took, printed with its stage name; returns the command's result
proc whole::staged {stage command} {
    set before [child_cpu]
    set result [uplevel 1 $command]
    puts "$stage: [format %.0f [expr {[child_cpu] - $before}]] CPU s"
    return $result
}

# The loop's control pair from the open-loop search for zero net pump charge,
# with the row's loads on the taps. The row starts within 10 ps of ref from it
# at tt, so no closed-loop settling follows.
proc whole::lock {} {
    set before [child_cpu]
    lassign [lock::control [front_loads] lock] vcp vcn offset
    puts "lock: vcp [format %.4f $vcp] V, vcn [format %.4f $vcn] V, tapn7 [format %.1f $offset] ps from ref,\
        [format %.0f [expr {[child_cpu] - $before}]] CPU s"
    return [list $vcp $vcn]
}

# one pixel step on the cheap deck, in mV
proc whole::settle_step {image pd_drop} {
    global env
    set name settle_[format %.4f $pd_drop]
    set deck [ngspice::write $env(SIGNOFF_DIR)/$name.sp [settle_deck $pd_drop $image]]
    set text [ngspice::run $deck $env(SIGNOFF_DIR)/$name.log]
    lassign [ngspice::require [ngspice::figures $text] reset_level_v signal_level_v] reset signal
    set step [expr {($reset - $signal) * 1e3}]
    puts "settle drop [format %.4f $pd_drop] V: step [format %.3f $step] mV, [format %.0f [cpu_seconds $text]] CPU s"
    return $step
}

# The controller and all of the column's logic with a short lock wait, because
# the whole-column runs start from a locked loop. The 24 cycles still let the
# comparator, auto-zeroed from reset on, settle from power-up before the row.
# column_front's clock gate comes from the kit's functional model.
proc whole::logic_image {} {
    variable root
    global env
    set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set sources [list $kit/primitives.v $kit/sky130_fd_sc_hd.v \
        {*}[lmap name {column_logic haytap_ctrl column_front column_back} {file join $root rtl $name.sv}]]
    return [logic::compile $env(SIGNOFF_DIR)/column_logic.vvp column_logic $sources \
        {-DFUNCTIONAL -DUNIT_DELAY= -Pcolumn_logic.LOCK_WAIT=24}]
}

# tapn7's rise against ref's, in ps, folded into the period around zero
proc whole::edge_offset {ref_time tapn7_time {period 10e-9}} {
    foreach time [list $ref_time $tapn7_time] {
        if {![string is double -strict $time]} {error "edge time '$time' is not a number"}
    }
    set offset [expr {fmod($tapn7_time - $ref_time, $period)}]
    if {$offset >= $period / 2} {set offset [expr {$offset - $period}]}
    if {$offset < -$period / 2} {set offset [expr {$offset + $period}]}
    return [expr {$offset * 1e12}]
}

# start a whole-column row in the background; returns its deck and log
proc whole::start_row {name trim control pd_drop image stop_time} {
    global env
    set deck [ngspice::write $env(SIGNOFF_DIR)/$name.sp [row_deck $trim $control $pd_drop $image $stop_time]]
    set log [file normalize $env(SIGNOFF_DIR)/$name.log]
    file delete $log.status
    exec sh -c "cd '[file dirname $deck]' && ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$log.status'" &
    return [list $deck $log]
}

# wait for a row started by start_row and read its result
proc whole::finish_row {job} {
    global env
    lassign $job deck log
    while {![file exists $log.status]} {after 5000}
    after 200
    set handle [open $log.status]
    set status [string trim [read $handle]]
    close $handle
    if {$status ne "0"} {error "ngspice exited with $status on [file tail $deck]"}
    set text [ngspice::check [file tail $deck] $log]
    set figures [ngspice::figures $text]
    set levels [ngspice::require $figures code_level0 code_level1 code_level2 code_level3 code_level4 \
        code_level5 code_level6 code_level7 code_level8 code_level9 code_level10 code_level11 code_level12]
    set bits {}
    foreach level $levels {lappend bits [logic::level $level $env(SIGNOFF_VDD)]}
    lassign [ngspice::require $figures reset_level_v signal_level_v supply_current_a valid_time_s row_begin_s \
        start_ref_s start_tapn7_s end_ref_s end_tapn7_s] reset signal current valid begin start_ref start_tapn7 \
        end_ref end_tapn7
    set row [dict create code [cds::code_from_bits $bits] ideal [cds::ideal_code $reset $signal] \
        step_mv [expr {($reset - $signal) * 1e3}] power_mw [expr {-$current * $env(SIGNOFF_VDD) * 1e3}] \
        row_us [expr {($valid - $begin) * 1e6}] start_offset_ps [edge_offset $start_ref $start_tapn7] \
        end_offset_ps [edge_offset $end_ref $end_tapn7] \
        cpu_s [cpu_seconds $text]]
    puts "row [file rootname [file tail $deck]]: [format %.0f [dict get $row cpu_s]] CPU s"
    return $row
}

# the ways a row falls short of its claims, one message each
proc whole::row_faults {row {target_mv ""}} {
    set faults {}
    set offset [dict get $row start_offset_ps]
    if {abs($offset) > 40} {
        lappend faults "tapn7 starts the row [format %.1f $offset] ps from ref, more than 40 ps from lock"
    }
    if {$target_mv ne ""} {
        set step [dict get $row step_mv]
        if {abs($step - $target_mv) > 3} {
            lappend faults "the step on col is [format %.2f $step] mV, more than 3 mV from $target_mv mV"
        }
    }
    return $faults
}

# the row of a list whose start offset is largest in magnitude
proc whole::worst_start {rows} {
    if {![llength $rows]} {error "no rows"}
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([dict get $row start_offset_ps]) > abs([dict get $worst start_offset_ps])} {set worst $row}
    }
    return $worst
}
