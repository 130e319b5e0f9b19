# Switch time tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set bench [file join $here .. benches switch_time.sp]
set folder [makeDirectory switch_time_cases]

# Bench's measurement block
# Take the lines from .control to .endc of the bench, so that the test runs the bench's own
# arithmetic and not a copy of it.
proc measurement {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $path"
    }
    return $block
}

# Known exponential branch
# Drive the plate difference with exact exponentials from the gate mid points of the bench,
# 1.3 ns for sampling and 13.6 ns for transfer, with the time constants given in ns.
proc run_branch {name sample transfer} {
    global bench folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "switch_time test, $name"
    puts $channel "vtop top 0 0"
    puts $channel "bbottom bottom 0 v = time < 1.3e-9 ? 0 : (time < 13.6e-9 ?\
        0.15*(1 - exp(-(time - 1.3e-9)/${sample}e-9)) :\
        0.05 + (0.15*(1 - exp(-12.3/$sample)) - 0.05)*exp(-(time - 13.6e-9)/${transfer}e-9))"
    puts $channel "rload bottom 0 1k"
    puts $channel [measurement $bench]
    puts $channel ".end"
    close $channel
    return [exec ngspice -b $deck 2>@1]
}
proc figure {output name} {
    if {![regexp "\n$name = (\[0-9.eE+-\]+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

puts "switch_time: the time constants of a branch with known exponentials"
test sample-slower {0.4 ns sampling and 0.25 ns transfer read back, the worst is sampling} -body {
    set output [run_branch sample_slower 0.4 0.25]
    list [expr {abs([figure $output sample_tau_ns] - 0.4) < 0.004}] \
        [expr {abs([figure $output transfer_tau_ns] - 0.25) < 0.0025}] \
        [expr {abs([figure $output switch_tau_ns] - 0.4) < 0.004}]
} -result {1 1 1}

test transfer-slower {0.25 ns sampling and 0.4 ns transfer, the worst is transfer} -body {
    set output [run_branch transfer_slower 0.25 0.4]
    list [expr {abs([figure $output sample_tau_ns] - 0.25) < 0.0025}] \
        [expr {abs([figure $output switch_tau_ns] - 0.4) < 0.004}]
} -result {1 1}

test doubled {a time constant twice as long reads twice as long} -body {
    set output [run_branch doubled 0.8 0.25]
    expr {abs([figure $output switch_tau_ns] - 0.8) < 0.008}
} -result 1

puts "switch_time: a branch that never moves"
test flat {a branch with no step gives no number, so its row can't pass} -body {
    set deck [file join $folder flat.sp]
    set channel [open $deck w]
    puts $channel "switch_time test, flat"
    puts $channel "vtop top 0 0"
    puts $channel "vbottom bottom 0 0"
    puts $channel [measurement $bench]
    puts $channel ".end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    if {[regexp "\nswitch_tau_ns = (\[0-9.eE+-\]+)\n" $output -> value] && [string is double -strict $value]} {
        return "a number, $value"
    }
    return "no number"
} -result {no number}

test no-control {a deck without a control block fails} -body {
    measurement [makeFile "title\nr1 a 0 1k\n.end\n" bare.sp $folder]
} -returnCodes error -match glob -result {*no control block*}

cleanupTests
