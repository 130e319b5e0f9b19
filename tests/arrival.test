# Input arrival tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches characterise.tcl]
set cases [file join $here cases]

puts "arrival: known steps"
test arrival-known {a step at 991 ns arrives 9 ns before an edge at 1000 ns} -body {
    set arrival [characterise::arrival [file join $cases arrival_known.sp] 1000e-9]
    puts [format "arrival: %.4f ns" [expr {$arrival * 1e9}]]
    expr {abs($arrival - 9e-9) < 1e-15}
} -result 1

test arrival-seconds {times written in seconds read as with the n suffix} -body {
    set arrival [characterise::arrival [file join $cases arrival_seconds.sp] 1000e-9]
    expr {abs($arrival - 3e-9) < 1e-15}
} -result 1

test arrival-edge {a later edge gives a longer arrival by the same amount} -body {
    set near [characterise::arrival [file join $cases arrival_known.sp] 1000e-9]
    set far [characterise::arrival [file join $cases arrival_known.sp] 1002e-9]
    expr {abs($far - $near - 2e-9) < 1e-15}
} -result 1

test arrival-bench {filter_impulse's deck steps 6.15 ns before its sampling edge} -body {
    set arrival [characterise::impulse_arrival]
    expr {abs($arrival - 6.15e-9) < 1e-15}
} -result 1

puts "arrival: failed inputs"
test arrival-missing {a missing deck fails} -body {
    characterise::arrival [file join $cases arrival_none.sp] 1000e-9
} -returnCodes error -match glob -result {*no such file*}

test arrival-no-pwl {a deck without a pwl on vinp fails} -body {
    characterise::arrival [file join $cases arrival_no_pwl.sp] 1000e-9
} -returnCodes error -match glob -result {*no pwl on vinp}

test arrival-garbled {a pwl point that does not read fails} -body {
    characterise::arrival [file join $cases arrival_garbled.sp] 1000e-9
} -returnCodes error -match glob -result {*'990x 0.3'*}

test arrival-late {a step after the edge fails} -body {
    characterise::arrival [file join $cases arrival_late.sp] 1000e-9
} -returnCodes error -match glob -result {*not within a half period}

test arrival-flat {a pwl that never steps fails} -body {
    characterise::arrival [file join $cases arrival_flat.sp] 1000e-9
} -returnCodes error -match glob -result {*never steps}

cleanupTests
