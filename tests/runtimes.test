# Run time table tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts runtimes.tcl]

set spec [makeDirectory runtimes_spec]

# Fake run
# Write a run folder whose cells file is dated start and whose last file is dated end.
proc fake_run {bench corner start end} {
    global spec
    set folder [file join $spec $bench $corner]
    file mkdir $folder
    foreach {name time} [list cells.spice $start run.log $end] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path $time
    }
}

set now [clock seconds]
fake_run slow tt [expr {$now - 600}] [expr {$now - 480}]
fake_run slow ss_hot [expr {$now - 600}] [expr {$now - 240}]
fake_run sampled tt_sample_1 [expr {$now - 600}] [expr {$now - 540}]
fake_run sampled tt_sample_2 [expr {$now - 600}] [expr {$now - 510}]

puts "runtimes: minutes of one run"
test minutes-two {a run of 120 s reads 2 minutes} -body {
    runtimes::minutes [file join $spec slow tt]
} -result 2.0

test minutes-missing {a folder with no cells file reads empty} -body {
    runtimes::minutes [file join $spec none]
} -result {}

puts "runtimes: table"
test table-order {corners come in the order given, each with its own time} -body {
    set table [runtimes::table $spec {ss_hot tt}]
    regexp {\| slow \| ([^|]*) \| ([^|]*) \|} $table -> first second
    list [string trim $first] [string trim $second]
} -result {{6.0 min} {2.0 min}}

test table-samples {samples add up under their corner} -body {
    set table [runtimes::table $spec {tt}]
    regexp {\| sampled \| ([^|]*) \|} $table -> cell
    string trim $cell
} -result {2.5 min}

test table-missing {a missing folder fails} -body {
    runtimes::table [file join $spec nothing] {tt}
} -returnCodes error -match glob -result {*no folder*}

cleanupTests
