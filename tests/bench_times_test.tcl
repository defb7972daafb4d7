source $::root/scripts/bench_times.tcl

proc touch_at {path seconds} {
    file mkdir [file dirname $path]
    close [open $path w]
    file mtime $path $seconds
}

set base 1800000000
set folder [file join [tcltest::temporaryDirectory] bench_times]
file delete -force $folder

# a deck bench at two corners: 100 s and 40 s
touch_at $folder/ramp/tt/run.sp $base
touch_at $folder/ramp/tt/run.log [expr {$base + 100}]
touch_at $folder/ramp/slow_cold/run.sp $base
touch_at $folder/ramp/slow_cold/run.log [expr {$base + 40}]

# a command bench with two overlapping rows of 300 s in a 320 s run
touch_at $folder/transfer/tt/run.log.cmd $base
touch_at $folder/transfer/tt/dark.sp [expr {$base + 10}]
touch_at $folder/transfer/tt/bright.sp [expr {$base + 12}]
touch_at $folder/transfer/tt/dark.log [expr {$base + 310}]
touch_at $folder/transfer/tt/bright.log [expr {$base + 312}]
touch_at $folder/transfer/tt/run.log [expr {$base + 320}]

# mismatch samples one level down: 30 s and 50 s
touch_at $folder/phase_spacing/tt/1/run.log.cmd $base
touch_at $folder/phase_spacing/tt/1/run.log [expr {$base + 30}]
touch_at $folder/phase_spacing/tt/2/run.log.cmd $base
touch_at $folder/phase_spacing/tt/2/run.log [expr {$base + 50}]

test bench_times-deck "a deck bench sums its corners" -body {
    bench_times::bench $folder/ramp
} -result {2 100 140}

test bench_times-overlap "side-by-side rows count twice" -body {
    bench_times::bench $folder/transfer
} -result {1 600 600}

test bench_times-samples "mismatch samples each count" -body {
    bench_times::bench $folder/phase_spacing
} -result {2 50 80}

test bench_times-report "the report totals every bench" -body {
    set text [bench_times::report $folder]
    list [regexp {bench ramp +2 runs, longest +100 s, +2.3 CPU-minutes} $text] \
        [regexp {all benches 13.7 CPU-minutes} $text]
} -result {1 1}

test bench_times-missing "a missing folder fails" -body {
    bench_times::report $folder/none
} -returnCodes error -match glob -result {no sign-off runs*}

test bench_times-empty "a bench without files fails" -body {
    file mkdir $folder/empty/tt
    set text [bench_times::report $folder]
} -returnCodes error -match glob -result {bench empty left no files}

file delete -force $folder
