#!/usr/bin/env tclsh
# usage: tclsh scripts/front_load.tcl COLUMN_FRONT_SPICE KIT_SPICE OUTPUT

namespace eval front_load {
    variable loaded [list ref stop]
}

# input pins of each kit cell: those ahead of the ground pin
proc front_load::kit_inputs {kit_text} {
    set inputs [dict create]
    foreach {- cell pins} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $kit_text] {
        set ground [lsearch -exact [string toupper $pins] VGND]
        if {$ground < 0} continue
        dict set inputs [string tolower $cell] $ground
    }
    return $inputs
}

# The column_front cells with an input on a loaded net, as a subckt of their
# own. Their outputs are left to themselves, and an input that no kept cell
# drives is held at vdd, which keeps the flops out of reset and the clock
# gate open as in a conversion.
proc front_load::subckt {netlist_text kit_text {name column_front_load} {nets {}}} {
    variable loaded
    if {![llength $nets]} {set nets $loaded}
    if {![regexp -nocase {\n?\.subckt\s+column_front\s+([^\n]*)\n(.*?)\n\.ends} $netlist_text -> ports body]} {
        error "no column_front subckt in the netlist"
    }
    set inputs_of [kit_inputs $kit_text]

    set kept {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {![string match -nocase x* $line]} {error "unexpected line in column_front: $line"}
        set cell [string tolower [lindex $line end]]
        if {![dict exists $inputs_of $cell]} {error "no kit cell $cell"}
        set count [dict get $inputs_of $cell]
        set pins [lrange $line 1 end-1]
        if {[lrange $pins $count [expr {$count + 3}]] ne {vss vss vdd vdd}} {
            error "power pins out of place in: $line"
        }
        set cell_inputs [lrange $pins 0 [expr {$count - 1}]]
        foreach net $cell_inputs {
            if {$net in $nets} {
                lappend kept [list [lindex $line 0] $cell $cell_inputs [lrange $pins [expr {$count + 4}] end]]
                break
            }
        }
    }
    foreach net $nets {
        set found 0
        foreach instance $kept {
            if {$net in [lindex $instance 2]} {set found 1}
        }
        if {!$found} {error "no cell of column_front loads $net"}
    }

    set driven {}
    foreach instance $kept {lappend driven {*}[lindex $instance 3]}
    set used {}
    set lines {}
    foreach instance $kept {
        lassign $instance label cell cell_inputs cell_outputs
        set connections {}
        foreach net $cell_inputs {
            if {$net in $ports && $net ni $driven} {
                lappend used $net
            } elseif {$net ni $driven} {
                set net vdd
            }
            lappend connections $net
        }
        lappend lines "$label [join $connections] vss vss vdd vdd [join $cell_outputs] $cell"
    }
    set subckt_ports {}
    foreach port $ports {
        if {$port in $used} {lappend subckt_ports $port}
    }
    return [join [list ".subckt $name [join $subckt_ports] vdd vss" {*}$lines ".ends $name"] \n]
}

proc front_load::read {path} {
    if {![file exists $path]} {error "no file $path"}
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh scripts/front_load.tcl COLUMN_FRONT_SPICE KIT_SPICE OUTPUT"
        exit 1
    }
    lassign $argv netlist kit output
    set text [front_load::subckt [front_load::read $netlist] [front_load::read $kit]]
    set handle [open $output w]
    puts $handle "* loads of column_front on ref and the comparator output"
    puts $handle $text
    close $handle
}
