namespace eval logic {
    variable lsb_ps 625.0

    proc bus {name count} {
        set names {}
        for {set k 0} {$k < $count} {incr k} {lappend names $name$k}
        return $names
    }

    # port lists of the haytap_logic subckt, in order
    variable inputs [list ref rst_n row_start {*}[bus trim_in 6] trim_load \
        {*}[bus count 9] {*}[bus fine 8] bit0cap stopped]
    variable outputs [list start {*}[bus trim 6] ramp_rst ramp_run az cal_hi cal_lo \
        pix_rst pix_tx load_en clr arm {*}[bus code 13] code_valid ready]
    variable buffered [list start {*}[bus trim 6] ramp_rst ramp_run az cal_hi cal_lo \
        pix_rst pix_tx load_en clr arm]

    proc ports {} {
        variable inputs
        variable outputs
        return [list {*}$inputs {*}$outputs vdd vss]
    }

    # The subckt that co-simulates haytap_ctrl and column_back in Icarus.
    # d_cosim maps the first node of a vector to its most significant bit,
    # so both lists are given in reverse port order. The bridges work against
    # node 0, so vss must be ground, and the deck must define buf_2
    # (kit_subckts). The 300 ps output delay stands in for clock-to-output.
    proc wrapper {vdd vvp} {
        variable inputs
        variable outputs
        variable buffered
        return [cosim haytap_logic $inputs $outputs $buffered $vdd $vvp]
    }

    # the same with column_front in the image, fed by the comparator and the taps
    variable column_inputs [list ref rst_n row_start {*}[bus trim_in 6] trim_load stop {*}[bus tap 8]]

    proc column_ports {} {
        variable column_inputs
        variable outputs
        return [list {*}$column_inputs {*}$outputs vdd vss]
    }

    proc column_wrapper {vdd vvp} {
        variable column_inputs
        variable outputs
        variable buffered
        return [cosim column_logic $column_inputs $outputs $buffered $vdd $vvp]
    }

    proc cosim {name inputs outputs buffered vdd vvp} {
        if {![string is double -strict $vdd] || $vdd <= 0} {error "bad supply: $vdd"}
        if {![file exists $vvp]} {error "no Icarus image at $vvp"}

        set digital_in {}
        foreach port $inputs {lappend digital_in d_$port}
        set digital_out {}
        foreach port $outputs {lappend digital_out q_$port}

        set bridged {}
        set lines {}
        foreach port $outputs {
            if {$port in $buffered} {
                lappend bridged drive_$port
                lappend lines "Xbuffer_$port drive_$port vss vss vdd vdd $port sky130_fd_sc_hd__buf_2"
            } else {
                lappend bridged $port
            }
        }
        set threshold [expr {$vdd / 2.0}]

        return [join [list \
            ".subckt $name [join $inputs] [join $outputs] vdd vss" \
            "ainputs \[[join $inputs]\] \[[join $digital_in]\] ${name}_sense" \
            ".model ${name}_sense adc_bridge in_low=$threshold in_high=$threshold rise_delay=10p fall_delay=10p" \
            "alogic \[[join [lreverse $digital_in]]\] \[[join [lreverse $digital_out]]\] ${name}_icarus" \
            ".model ${name}_icarus d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=300p" \
            "aoutputs \[[join $digital_out]\] \[[join $bridged]\] ${name}_drive" \
            ".model ${name}_drive dac_bridge out_low=0 out_high=$vdd out_undef=$threshold t_rise=100p t_fall=100p" \
            {*}$lines \
            ".ends $name"] \n]
    }
}

namespace eval logic {
    # subckt text of kit cells, less those a netlist already defines
    proc kit_subckts {cells {netlist ""}} {
        set defined {}
        if {$netlist ne ""} {
            set handle [open $netlist]
            foreach {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [read $handle]] {
                lappend defined [string tolower $name]
            }
            close $handle
        }
        set handle [open $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
        set library [read $handle]
        close $handle
        set text {}
        foreach cell $cells {
            if {[string tolower $cell] in $defined} continue
            if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends)" $library -> body]} {
                error "no kit cell $cell"
            }
            lappend text $body
        }
        return [join $text \n]
    }

    proc require_tools {} {
        foreach tool {iverilog vvp} {
            if {[auto_execok $tool] eq ""} {error "$tool is not installed"}
        }
    }

    # compile an Icarus image, failing on any error
    proc compile {image top sources {options {}}} {
        require_tools
        file mkdir [file dirname $image]
        exec iverilog -g2012 {*}$options -s $top -o $image {*}$sources 2>@1
        return $image
    }

    proc simulate {image args} {
        require_tools
        return [exec vvp -n $image {*}$args 2>@1]
    }

    # "name = number" lines of a log, as a dict; anything else is skipped
    proc figures {text} {
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set values $name $value
            }
        }
        return $values
    }

    proc figure {text name} {
        set values [figures $text]
        if {![dict exists $values $name]} {error "no figure $name"}
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name is not a number: $value"
        }
        return $value
    }
}

namespace eval logic {
    variable word_order [list stopped bit0cap {*}[lreverse [bus fine 8]] {*}[lreverse [bus count 9]]]

    # a sampled voltage as a logic level, x between 30 % and 70 % of vdd
    proc level {voltage vdd} {
        if {![string is double -strict $voltage]} {error "not a voltage: $voltage"}
        if {$voltage > 0.7 * $vdd} {return 1}
        if {$voltage < 0.3 * $vdd} {return 0}
        return x
    }

    # the captured word of one conversion, in decode_tb order
    proc word {values conversion vdd} {
        variable word_order
        set bits {}
        foreach signal $word_order {
            set key w${conversion}_$signal
            if {![dict exists $values $key]} {error "no sample $key"}
            append bits [level [dict get $values $key] $vdd]
        }
        return $bits
    }

    # Ideal code of a stop: whole LSB from the rising reference edge that
    # armed the window, the edge before the first one counted.
    proc ideal_code {stop_s edge_s} {
        variable lsb_ps
        foreach value [list $stop_s $edge_s] {
            if {![string is double -strict $value]} {error "not a time: $value"}
        }
        if {$stop_s < $edge_s} {error "stop at $stop_s comes before its edge at $edge_s"}
        return [expr {int(floor(($stop_s - $edge_s) * 1e12 / $lsb_ps))}]
    }

    # decoded codes from decode_tb, in order
    proc decoded {text total} {
        set values [figures $text]
        set codes {}
        for {set k 0} {$k < $total} {incr k} {
            if {![dict exists $values code_$k]} {error "no decoded code $k"}
            lappend codes [dict get $values code_$k]
        }
        return $codes
    }

    # codes off their ideal by more than threshold LSB; an unknown code is wrong
    proc wrong_codes {codes ideals threshold} {
        if {[llength $codes] == 0} {error "no codes"}
        if {[llength $codes] != [llength $ideals]} {
            error "[llength $codes] codes against [llength $ideals] ideals"
        }
        set wrong 0
        foreach code $codes ideal $ideals {
            if {![string is integer -strict $ideal]} {error "ideal is not an integer: $ideal"}
            if {![string is integer -strict $code] || abs($code - $ideal) > $threshold} {
                incr wrong
            }
        }
        return $wrong
    }
}

namespace eval logic {
    # PWL points (time, level) of a 50 % clock delayed by delay that moves
    # only inside the windows {start end}. Each window is opened half a
    # period early, so the one edge skipped there leaves the level right.
    proc windowed_clock {delay period windows edge} {
        set half [expr {$period / 2.0}]
        set level_at {apply {{time delay period} {
            expr {fmod($time - $delay + 1000 * $period, $period) < $period / 2.0 ? 1 : 0}
        }}}
        set held [{*}$level_at [expr {$edge / 2}] $delay $period]
        set points [list 0 $held]
        set last 0.0
        foreach window $windows {
            lassign $window start end
            if {$start - $half < $last || $end <= $start} {
                error "windows too close or empty: $window"
            }
            set first [expr {int(ceil(($start - $half - $delay) / $half))}]
            for {set n $first} {$delay + $n * $half <= $end} {incr n} {
                set time [expr {$delay + $n * $half}]
                set level [{*}$level_at [expr {$time + $half / 2}] $delay $period]
                if {$level == $held} continue
                lappend points $time $held [expr {$time + $edge}] $level
                set held $level
            }
            set last [expr {$end + $edge}]
        }
        return $points
    }
}
