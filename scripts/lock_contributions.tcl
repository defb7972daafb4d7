# Mismatch contributions to the lock offset: each transistor of pfd, charge_pump and
# ref_buf is weakened by one sigma of its threshold, the lock search finds the lateness
# of zero pump charge from the control that locks the unshifted loop, and the change
# against an unshifted run from the same start is printed in ps.
#
#   tclsh scripts/lock_contributions.tcl BENCH_FOLDER OUT_FOLDER
#
# BENCH_FOLDER is a phase_spacing folder of `signoff sim ... --samples 0`, which holds the
# corner's header.spice and the cells with the extracted dll_core.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {mismatch lock} {source [file join $root benches lib $library.tcl]}

set cells {pfd charge_pump ref_buf}
set workers 2

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# corner and supply from the header that signoff wrote
proc corner_setup {header} {
    global env
    set text [slurp $header]
    if {![regexp {^\*\s*(\S+)} $text -> corner]} {error "no corner line in $header"}
    if {![regexp -line {^\.param vdd=([0-9.]+)} $text -> vdd]} {error "no vdd in $header"}
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_CORNER) $corner
    set env(SIGNOFF_VDD) $vdd
}

# one search at a 50 % ref_clk in its own folder: {offset control cpu}
proc search_one {folder shifts} {
    global env
    file mkdir $folder
    set lines [lmap {name value} $shifts {format ".param %s=%.6g" $name $value}]
    lappend lines ".include [file join [file dirname $folder] cells.spice]"
    spill [file join $folder netlist.spice] [join $lines \n]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_NETLIST) [file join $folder netlist.spice]
    set channel [lock::start $folder lock [lock::deck "lock offset contribution" ""]]
    if {[catch {lock::search $channel 0.5} results]} {
        lock::stop $channel
        error $results
    }
    set cpu [lock::cpu_seconds $channel]
    lock::stop $channel
    lassign [lindex $results 0] vcp vcn offset
    return [list $offset [expr {$vcp - $vcn}] $cpu]
}

# worker: every job of its share, each result to a file beside the job's deck
if {[lindex $argv 0] eq "worker"} {
    lassign $argv - folder index count control
    corner_setup [file join $folder header.spice]
    set lock::starts [list $env(SIGNOFF_CORNER) $control]
    set jobs [slurp [file join $folder jobs.txt]]
    set k 0
    foreach {name shifts} $jobs {
        if {$k % $count == $index} {
            set job [file join $folder $name]
            if {[catch {search_one $job $shifts} result]} {
                spill [file join $folder $name.result] [list error [lindex [split $result \n] 0]]
            } else {
                spill [file join $folder $name.result] $result
            }
            puts "$name: $result"
        }
        incr k
    }
    exit 0
}

lassign $argv bench folder
if {$folder eq ""} {puts stderr "usage: lock_contributions.tcl BENCH_FOLDER OUT_FOLDER"; exit 2}
set folder [file normalize $folder]
file mkdir $folder
file delete {*}[glob -nocomplain -directory $folder *.result]
file copy -force [file join $bench header.spice] [file join $folder header.spice]
corner_setup [file join $folder header.spice]

# probe copies under the cells' own names
set text [slurp [file join $bench cells.spice]]
set devices {}
foreach cell $cells {
    foreach device [mismatch::devices $text $cell] {
        set name [dict get $device name]
        if {[dict exists $devices $name]} {error "device name $name in two cells"}
        dict set devices $name [dict replace $device cell $cell]
    }
    set text [mismatch::replace_subckt $text $cell [mismatch::probe_copy $text $cell $cell]]
}
spill [file join $folder cells.spice] $text
set zero {}
foreach name [dict keys $devices] {lappend zero shift_$name 0}

# the unshifted lock from the corner's own start gives the control every job starts from
lassign [search_one [file join $folder base] $zero] base_offset control base_cpu
puts [format "base: offset %.2f ps, control %.5f V, cpu %.1f s" [expr {$base_offset * 1e12}] $control $base_cpu]

set jobs [list none $zero]
dict for {name device} $devices {
    set sigma [mismatch::vt_sigma [dict get $device model] [dict get $device width] [dict get $device length]]
    dict set devices $name sigma $sigma
    lappend jobs $name [dict replace $zero shift_$name $sigma]
}
spill [file join $folder jobs.txt] $jobs

set running 0
for {set index 0} {$index < $workers} {incr index} {
    set channel [open "|[list [info nameofexecutable] [info script] worker $folder $index $workers $control] 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list apply {{channel} {
        if {[gets $channel line] >= 0} {puts $line; return}
        if {[eof $channel]} {
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} {puts "worker: $message"}
            incr ::running -1
        }
    }} $channel]
    incr running
}
while {$running > 0} {vwait running}

proc result {name} {
    global folder
    set path [file join $folder $name.result]
    if {![file exists $path]} {error "no result for $name"}
    set result [string trim [slurp $path]]
    if {[lindex $result 0] eq "error"} {error "$name: [lindex $result 1]"}
    return $result
}

lassign [result none] reference
puts [format "unshifted from the locked control: offset %.2f ps" [expr {$reference * 1e12}]]
set rows {}
set failures 0
dict for {name device} $devices {
    if {[catch {result $name} outcome]} {
        puts "no figure: $outcome"
        incr failures
        continue
    }
    lassign $outcome offset
    lappend rows [list $name [expr {($offset - $reference) * 1e12}] $device]
}
foreach cell $cells {
    set changes [lmap row $rows {expr {[dict get [lindex $row 2] cell] eq $cell ? [lindex $row 1] : [continue]}}]
    puts [format "%s: root sum %.1f ps over %d devices" $cell [mismatch::root_sum $changes] [llength $changes]]
}
puts [format "all: root sum %.1f ps" [mismatch::root_sum [lmap row $rows {lindex $row 1}]]]
foreach row [mismatch::ranked $rows] {
    lassign $row name change device
    dict with device {
        puts [format "| %s %s | %s %s/%s | %.1f | %+.1f |" $cell $name \
            [string map {sky130_fd_pr__ ""} $model] $width $length [expr {$sigma * 1e3}] $change]
    }
}
exit [expr {$failures > 0}]
