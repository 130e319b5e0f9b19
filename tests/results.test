# Results table tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts results.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

puts "results: table of a run's values"
test table-corners {each figure lands under its own corner, in the order given} -body {
    set table [results::markdown [file join $cases values_small.csv] {ss_hot tt}]
    regexp {\| ripple \| dB \| ([^|]*) \| ([^|]*) \|} $table -> first second
    list [string trim $first] [string trim $second]
} -result {1.0233 0.29535}

test table-netlist {a figure from an extracted netlist says so} -body {
    set table [results::markdown [file join $cases values_small.csv] {tt ss_hot}]
    regexp {\| f3db \| MHz \| ([^|]*) \| ([^|]*) \|} $table -> first second
    list [string trim $first] [string trim $second]
} -result {9.8787 {10.174 (extracted)}}

test table-empty-corner {a corner with no figure stays empty} -body {
    set table [results::markdown [file join $cases values_small.csv] {ff_cold}]
    regexp {\| ripple \| ([^|]*) \| ([^|]*) \|} $table -> unit cell
    list [string trim $unit] [string trim $cell]
} -result {dB {}}

test table-sampled {a quoted place with a comma reads as one field under its corner} -body {
    set table [results::markdown [file join $cases values_sampled.csv] {tt ss_hot}]
    regexp {\| clock_skew \| ps \| ([^|]*) \| ([^|]*) \|} $table -> first second
    list [string trim $first] [string trim $second]
} -result {5.9244 {}}

test table-garbled {a value that is not a number fails} -body {
    results::markdown [file join $cases values_garbled.csv] {tt}
} -returnCodes error -match glob -result {*not a number*}

test table-missing {a missing file fails} -body {
    results::markdown [file join $cases none.csv] {tt}
} -returnCodes error -match glob -result {*no file*}

cleanupTests
