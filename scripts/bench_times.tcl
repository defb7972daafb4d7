# wall time of each bench run in a sign-off folder, from its files' times
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    puts stderr "no sign-off runs in $folder"
    exit 1
}
foreach bench [lsort [glob -nocomplain -type d -directory $folder *]] {
    set runs 0
    set longest 0
    set total 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set times {}
        foreach file [glob -nocomplain -type f -directory $run *] {lappend times [file mtime $file]}
        if {![llength $times]} continue
        set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        incr runs
        incr total $seconds
        if {$seconds > $longest} {set longest $seconds}
    }
    puts [format "bench %-18s %3d runs, longest %5d s, summed %6d s" [file tail $bench] $runs $longest $total]
}
