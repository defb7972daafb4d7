package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]

# listed misses: failing cases kept in, reported apart
set misses {}
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {lappend misses [lindex $line 0]}
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
set failures {}
proc ::tcltest::cleanupTestsHook {} {}
configure -verbose {} -singleproc 1

namespace forget ::tcltest::test
proc test {name args} {
    global passed failed missed misses failures
    set before [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
    uplevel 1 [list ::tcltest::test $name {*}$args]

    # a skipped case counts as failed, because a check that can't run is no pass
    if {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped) > $before} {
        if {$name in $misses} {incr missed} else {incr failed; lappend failures $name}
    } else {
        incr passed
    }
}

foreach file [lsort [glob -nocomplain -directory $here *_test.tcl]] {
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
        lappend failures [file tail $file]
    }
}

if {$missed} {puts "listed misses that failed: $missed"}
if {[llength $failures]} {puts "failed: [join $failures {, }]"}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
