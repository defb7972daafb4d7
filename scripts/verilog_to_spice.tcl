#!/usr/bin/env tclsh
# usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v CELLS.spice OUT.spice ?-rename "from to ..."?

proc pin_orders {path} {
    set handle [open $path]
    set orders [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set orders $cell [regexp -all -inline {\S+} $pins]
        }
    }
    close $handle
    return $orders
}

proc node_name {net renames} {
    set net [string trim $net]
    if {[dict exists $renames $net]} {return [dict get $renames $net]}
    set net [string trimleft $net \\]
    return [regsub -all {[^A-Za-z0-9_]} $net _]
}

proc convert {verilog cells output renames} {
    set orders [pin_orders $cells]
    set handle [open $verilog]
    set text [read $handle]
    close $handle

    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+(\S+)\s*\(([^)]*)\)\s*;} $text -> module header]} {
        error "no module header in $verilog"
    }

    # bus bits were split to NAME_N, the subckt wants NAMEN
    set ports {}
    foreach port [split $header ,] {
        set port [string trim $port]
        if {[regexp {^(.*[A-Za-z])_([0-9]+)$} $port -> bus bit]} {
            dict set renames $port $bus$bit
        }
        lappend ports [node_name $port $renames]
    }

    set lines {}
    foreach statement [split $text \;] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {[regexp {^(module|input|output|inout|wire|endmodule)\M} $statement]} continue
        if {$statement eq ""} continue
        if {[regexp {^assign } $statement]} {
            error "assign left in $verilog: $statement"
        }
        if {![regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell instance connections]} {
            error "cannot read statement: $statement"
        }
        if {![dict exists $orders $cell]} {error "cell $cell not in $cells"}
        set pins [dict create VPWR vdd VPB vdd VGND vss VNB vss]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
            dict set pins $pin [node_name $net $renames]
        }
        set nodes {}
        foreach pin [dict get $orders $cell] {
            if {![dict exists $pins $pin]} {error "$instance: pin $pin of $cell is not connected"}
            lappend nodes [dict get $pins $pin]
        }
        if {[dict size $pins] != [llength [dict get $orders $cell]]} {
            error "$instance: pins [dict keys $pins] do not match $cell"
        }
        lappend lines "X[node_name $instance {}] [join $nodes] $cell"
    }

    set out [open $output w]
    puts $out "* $module, written by scripts/verilog_to_spice.tcl from [file tail $verilog]"
    puts $out ".subckt $module [join $ports] vdd vss"
    puts $out [join $lines \n]
    puts $out ".ends $module"
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "verilog_to_spice.tcl"} {
    lassign $argv verilog cells output option renames
    if {$output eq "" || ($option ne "" && $option ne "-rename")} {
        puts stderr "usage: verilog_to_spice.tcl NETLIST.v CELLS.spice OUT.spice ?-rename "from to ..."?"
        exit 2
    }
    convert $verilog $cells $output $renames
}
