namespace eval ngspice {}

# run one deck in batch mode, return its log; any simulator error is fatal
# ngspice runs in the deck's folder, because it lowers the case of a path in a model
# string such as d_cosim's sim_args, so an Icarus image is named relative to the deck
proc ngspice::run {deck log} {
    set log [file normalize $log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] [file tail $deck] > $log 2>@1} message]
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $message \n] 0]"
    }
    return [check [file tail $deck] $log]
}

# the log of a finished run, refused where the simulator reported an error
proc ngspice::check {name log} {
    if {![file exists $log]} {error "no log from $name"}
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\merror:|error on line|simulation\(s\) aborted|timestep too small|^doAnalyses:|unable to open input file} $line]} {
            error "ngspice reported on $name: [string trim $line]"
        }
    }
    return $text
}

# "name = number" lines of a log, as a dict
proc ngspice::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# values of the named figures, in order; a missing one is an error
proc ngspice::require {figures args} {
    set values {}
    foreach name $args {
        if {![dict exists $figures $name]} {
            error "figure $name missing from the simulation log"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# a deck's text written to a file in the run folder
proc ngspice::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}
