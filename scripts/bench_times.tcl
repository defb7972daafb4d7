# CPU-minutes of each bench in a sign-off folder, from its files' times
#
# Every simulation is single-threaded and its log is written after its deck, so a
# log's time past its deck's is that simulation's CPU time on a machine that is not
# oversubscribed. Simulations of one run may overlap (side-by-side rows), so a run
# counts the larger of the sum over its deck and log pairs and its own span.

namespace eval bench_times {}

proc bench_times::run_seconds {folder} {
    set times {}
    set paired 0
    foreach file [glob -nocomplain -type f -directory $folder *] {
        lappend times [file mtime $file]
        if {[file extension $file] eq ".log"} {
            set deck [file rootname $file].sp
            if {[file exists $deck]} {
                incr paired [expr {max(0, [file mtime $file] - [file mtime $deck])}]
            }
        }
    }
    if {![llength $times]} {return -1}
    set span [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
    return [expr {max($span, $paired)}]
}

# runs of a bench sit in BENCH/CORNER or BENCH/CORNER/SAMPLE
proc bench_times::bench {folder} {
    set runs 0
    set total 0
    set longest 0
    foreach corner [glob -nocomplain -type d -directory $folder *] {
        set samples [glob -nocomplain -type d -directory $corner *]
        if {![llength $samples]} {set samples [list $corner]}
        foreach run $samples {
            set seconds [run_seconds $run]
            if {$seconds < 0} continue
            incr runs
            incr total $seconds
            set longest [expr {max($longest, $seconds)}]
        }
    }
    return [list $runs $longest $total]
}

proc bench_times::report {folder} {
    if {![file isdirectory $folder]} {error "no sign-off runs in $folder"}
    set benches [lsort [glob -nocomplain -type d -directory $folder *]]
    if {![llength $benches]} {error "no bench runs in $folder"}
    set lines {}
    set all 0
    foreach bench $benches {
        lassign [bench $bench] runs longest total
        if {!$runs} {error "bench [file tail $bench] left no files"}
        incr all $total
        lappend lines [format "bench %-18s %4d runs, longest %5d s, %6.1f CPU-minutes" \
            [file tail $bench] $runs $longest [expr {$total / 60.0}]]
    }
    lappend lines [format "all benches %.1f CPU-minutes" [expr {$all / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts [bench_times::report [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
