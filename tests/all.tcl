# Unit test runner

package require tcltest
namespace import ::tcltest::*

# Run each suite in a child interpreter
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach suite [lsort [glob -directory $here *.test]] {
    puts "suite [file tail $suite]"
    set output [exec tclsh $suite 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "suite [file tail $suite] printed no totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "suite [file tail $suite] skipped $skip cases"
        incr failed $skip
    }
}

# Close with the plain count
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
