# Clock characterisation tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches characterise.tcl]
set cases [file join $here cases]
set folder [makeDirectory characterise_cases]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Op-amp figures for the parameter set
proc opamp_figures {} {
    set opamps {}
    for {set k 1} {$k <= 5} {incr k} {
        foreach {field value} {gain 1000.0 ugf 5e8 pole2 1.5e9 slew 5e8 cubic -0.01 margin 65.0} {
            dict set opamps $k $field $value
        }
    }
    return $opamps
}

proc phase_figures {} {
    dict create window1 1.13e-8 window2 1.11e-8 hold1 5e-9 hold2 6e-9 switch 250.0 sampler 1e-12
}

puts "characterise: windows and holds on ideal phases"
test clock-known {ideal phases give their windows and holds in the second period} -constraints {
    ngspice
} -body {
    set channel [open [file join $folder clock.sp] w]
    puts $channel "ideal phases"
    puts $channel [read_case characterise_clock_sources.spice]
    puts $channel ".control"
    puts $channel [characterise::clock_lines]
    puts $channel [characterise::window_lines]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b clock.sp 2>&1"]
    set values [characterise::read_windows $output "the ideal deck"]
    dict for {key value} $values {puts [format "characterise: %s %.4f ns" $key [expr {$value*1e9}]]}
    set result {}
    foreach {key expected} {window1 11.3e-9 window2 11.1e-9 hold1 5.0e-9 hold2 6.0e-9} {
        lappend result [expr {abs([dict get $values $key] - $expected) < 2e-12}]
    }
    set result
} -result {1 1 1 1}

test clock-length {the run reaches a hold of 7.5 ns after p2in's second fall near 51 ns with 3 ns to spare} -body {
    regexp {tran \S+ (\S+)n } [characterise::clock_lines] -> stop
    expr {$stop >= 51.05 + 7.5 + 3}
} -result 1

test clock-saved {the input phases are saved for the holds and the skew} -body {
    regexp {save[^\n]* v\(p1in\) v\(p2in\)} [characterise::clock_lines]
} -result 1

puts "characterise: reading windows and holds"
test read-known {each figure keeps its own value} -body {
    characterise::read_windows [read_case characterise_windows_known.txt] "the case"
} -result {window1 1.13e-08 window2 1.11e-08 hold1 5e-09 hold2 6e-09}

test read-no-hold {output without hold2 fails} -body {
    characterise::read_windows [read_case characterise_windows_no_hold.txt] "the case"
} -returnCodes error -result {the case printed no hold2}

test read-garbled {a hold that is no number fails} -body {
    characterise::read_windows [read_case characterise_windows_garbled.txt] "the case"
} -returnCodes error -result {the case reads hold1 '5e-09x'}

test read-short-hold {a hold of 0.5 ns is a failed measure} -body {
    characterise::read_windows [read_case characterise_windows_short_hold.txt] "the case"
} -returnCodes error -result {the case reads hold1 '5e-10'}

test read-twice {a hold printed twice fails} -body {
    characterise::read_windows [read_case characterise_windows_twice.txt] "the case"
} -returnCodes error -result {the case printed hold1 twice}

test read-missing {empty output fails} -body {
    characterise::read_windows "" "the case"
} -returnCodes error -result {the case printed no window1}

puts "characterise: holds in the model's parameters"
test parameters-holds {both holds reach the parameter set under their own keys} -body {
    set values [characterise::parameter_set [opamp_figures] {} 1 [phase_figures]]
    list [dict get $values hold1] [dict get $values hold2] [dict get $values window1] [dict get $values window2]
} -result {5e-09 6e-09 1.13e-08 1.11e-08}

test parameters-swapped {the holds taken in the other order stay with their phases} -body {
    set phases [dict merge [phase_figures] {hold1 6e-9 hold2 5e-9}]
    set values [characterise::parameter_set [opamp_figures] {} 1 $phases]
    list [dict get $values hold1] [dict get $values hold2]
} -result {6e-09 5e-09}

test parameters-no-hold {phases without hold2 fail} -body {
    characterise::parameter_set [opamp_figures] {} 1 [dict remove [phase_figures] hold2]
} -returnCodes error -result {the phases give no hold2}

cleanupTests
