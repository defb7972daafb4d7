source benches/lib/logic.tcl
source benches/lib/lock.tcl

# "line": taps from the delay line locked at this corner, else from bench sources
set line [expr {[lindex $argv 0] eq "line"}]

set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set threshold_lsb 1
logic::require_tools

set period 10e-9
set lsb 625e-12
set conversion_length [expr {6 * $period}]
set first [expr {2 * $period}]
set edge 100e-12

# the line's loads outside the column: the phase detector's input on tapn7
set tap_loads [list \
    "xpfd_fb_p pfd_fb tapn7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
    "xpfd_fb_n pfd_fb tapn7 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"]

# ref_clk through ref_buf, and the line held at the locked control pair
proc line_sources {vcp vcn} {
    global period edge tap_loads
    set lines [list \
        "vclock clock_source vss pulse(0 \{vdd\} 0 $edge $edge [expr {$period / 2 - $edge}] $period)" \
        "rclock clock_source ref_clk 50" \
        "xbuf ref_clk ref_p ref_n ref vdd vss ref_buf" \
        "cref ref vss 20f" \
        "vcontrol_p control_p vss $vcp" "rcontrol_p control_p vcp 1k" "ccontrol_p vcp vss 2p" \
        "vcontrol_n control_n vss $vcn" "rcontrol_n control_n vcn 1k" "ccontrol_n vcn vss 2p" \
        "isensor ibias vss 10u" "rshunt ibias vss 100meg" \
        "xcore ref_p ref_n vcp vcn ibias [join [logic::bus tap 8]] [join [logic::bus tapn 8]] vdd vss dll_core"]
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "xd$k ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    return [list {*}$lines {*}$tap_loads]
}

# ref's first rise after its source's, from a short run of the buffer and line alone
proc reference_delay {} {
    global dir vcp vcn
    set handle [open $dir/reference_delay.sp w]
    puts $handle "reference delay
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
vsupply vdd 0 {vdd}
vground vss 0 0
[join [line_sources $vcp $vcn] \n]
.csparam half={vdd/2}
.control
set num_threads=1
save ref
tran 10p 12n
meas tran ref_rise when v(ref)=\$&half rise=2
echo \"ref_delay = \$&ref_rise\"
.endc
.end"
    close $handle
    set figures [logic::figures [exec ngspice -b $dir/reference_delay.sp 2>@1]]
    set delay [expr {[dict get $figures ref_delay] - 10e-9}]
    if {$delay <= 0 || $delay >= 2e-9} {error "ref delay out of range: $delay"}
    return $delay
}

# Stop offsets from the arming edge, by source time. The captures and the
# stop register see the stop about 0.25 ns after its source, so the edge
# sweeps reach further before each edge than after it. The tap7 capture
# turns 230 ps (fast_hot) to more than 300 ps (slow_cold) before the rising
# edge, bit0cap about 60 ps after it, and the stop register 180 ps to more
# than 300 ps before the falling edge.
set offsets {}
for {set phase 0} {$phase < 16} {incr phase} {
    lappend offsets [expr {2 * $period + ($phase + 0.5) * $lsb}]
}
if {$line} {
    # the locked line: ref edges lag their source by the buffer's delay
    lassign [lock::control [join $tap_loads \n] line_lock] vcp vcn lock_offset
    puts [format "line locked at %.4f V and %.4f V, tapn7 %.1f ps from ref" $vcp $vcn $lock_offset]
    set ref_delay [reference_delay]
    set offsets [lmap offset $offsets {expr {$offset + $ref_delay}}]
    foreach center {2 2.5} {
        for {set step -7} {$step <= 2} {incr step} {
            lappend offsets [expr {$center * $period + $ref_delay + $step * 60e-12}]
        }
    }
} else {
    for {set step -45} {$step <= 10} {incr step} {
        lappend offsets [expr {2 * $period + $step * 10e-12}]
    }
    for {set step -45} {$step <= -10} {incr step} {
        lappend offsets [expr {2.5 * $period + $step * 10e-12}]
    }
}
set total [llength $offsets]

# controls as the logic sends them, a little after each rising edge
set clr {0 0}
set arm {0 0}
set stop {0 0}
set samples {}
set windows {}
set delay 300e-12
foreach offset $offsets {
    set start [expr {$first + [llength $samples] * $conversion_length}]
    set armed [expr {$start + $period}]
    foreach {time value} [list \
        [expr {$start + $delay}] 1 [expr {$start + 0.5 * $period + $delay}] 0] {
        lappend clr $time [expr {1 - $value}] [expr {$time + $edge}] $value
    }
    foreach {time value} [list \
        [expr {$armed + $delay}] 1 [expr {$start + 5 * $period + $delay}] 0] {
        lappend arm $time [expr {1 - $value}] [expr {$time + $edge}] $value
    }
    foreach {time value} [list \
        [expr {$armed + $offset}] 1 [expr {$start + 5.5 * $period}] 0] {
        lappend stop $time [expr {1 - $value}] [expr {$time + $edge}] $value
    }
    lappend samples [expr {$start + 5.8 * $period}]
    set stop_at [expr {$armed + $offset}]
    lappend windows [list [expr {$stop_at - 2e-9}] [expr {$stop_at + 1e-9}]]
}
set stop_time [expr {$first + $total * $conversion_length}]

proc pwl {points vdd} {
    set text {}
    foreach {time value} $points {append text " [format %.5e $time] [expr {$value * $vdd}]"}
    return "pwl($text)"
}

# Bench taps are sixteen phases from sources through a source impedance.
# They move only from 2 ns before each stop to 1 ns after it, which cuts
# the timepoints fivefold, and the captures never sample them elsewhere.
if {$line} {
    set sources [line_sources $vcp $vcn]
} else {
    set sources {}
    lappend sources "vref ref_source vss pulse(0 $vdd 0 $edge $edge [expr {$period / 2 - $edge}] $period)"
    lappend sources "rref ref_source ref 200"
    lappend sources "cref ref vss 30f"
    for {set k 0} {$k < 8} {incr k} {
        set points [logic::windowed_clock [expr {($k + 1) * $lsb}] $period $windows $edge]
        lappend sources "vtap$k tap${k}_source vss [pwl $points $vdd]"
        lappend sources "rtap$k tap${k}_source tap$k 200"
        lappend sources "ctap$k tap$k vss 10f"
    }
}

set outputs [list {*}[logic::bus count 9] {*}[logic::bus fine 8] bit0cap stopped]
set measures {}
set vth [expr {$vdd / 2.0}]
lappend measures "meas tran edge_zero when v(ref)=$vth rise=1"
for {set k 0} {$k < $total} {incr k} {
    lappend measures "meas tran stop_$k when v(stop)=$vth rise=[expr {$k + 1}]"
    foreach signal $outputs {
        lappend measures "meas tran w${k}_$signal find v($signal) at=[format %.5e [lindex $samples $k]]"
    }
}

set deck [open $dir/front_stop.sp w]
puts $deck "column_front stop sweep
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
[logic::kit_subckts sky130_fd_sc_hd__buf_2 $::env(SIGNOFF_NETLIST)]

vsupply vdd 0 {vdd}
vground vss 0 0
[join $sources \n]

vclr clr_source vss [pwl $clr $vdd]
varm arm_source vss [pwl $arm $vdd]
vstop stop_source vss [pwl $stop $vdd]
xclr clr_source vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
xarm arm_source vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
xstop stop_source vss vss vdd vdd stop sky130_fd_sc_hd__buf_2
* wire estimates
cclr clr vss 20f
carm arm vss 20f
cstop stop vss 20f

xfront ref stop [join [logic::bus tap 8]] clr arm [join [logic::bus count 9]] [join [logic::bus fine 8]] bit0cap stopped vdd vss column_front
[join [lmap signal $outputs {format "cload_$signal $signal vss 5f"}] \n]

.control
save ref stop [join $outputs]
tran 1n [format %.5e $stop_time]
[join $measures \n]
.endc
.end"
close $deck

cd $dir
if {[catch {exec ngspice -b front_stop.sp > front_stop.log 2>@1} message]} {
    puts stderr "ngspice: $message"
}
set handle [open front_stop.log]
set log [read $handle]
close $handle
set values [logic::figures $log]
cd $root

# captured words, decoded by column_back
set words {}
set ideals {}
set edge_zero [dict get $values edge_zero]
for {set k 0} {$k < $total} {incr k} {
    lappend words [logic::word $values $k $vdd]
    set armed [expr {$edge_zero + $first + $k * $conversion_length + $period}]
    lappend ideals [logic::ideal_code [dict get $values stop_$k] $armed]
}
set handle [open $dir/words.txt w]
puts $handle [join $words \n]
close $handle

set image [logic::compile $dir/decode.vvp decode_tb {rtl/column_back.sv tests/logic/decode_tb.sv}]
set codes [logic::decoded [logic::simulate $image +words=$dir/words.txt +total=$total] $total]

set handle [open $dir/codes.txt w]
foreach offset $offsets word $words code $codes ideal $ideals {
    puts $handle [format "%8.1f ps  %s  %6s  %6d" [expr {$offset * 1e12}] $word $code $ideal]
}
close $handle

puts "stops = $total"
puts "wrong_codes = [logic::wrong_codes $codes $ideals $threshold_lsb]"
