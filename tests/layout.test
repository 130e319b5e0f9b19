# Integrating array pattern tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# Read the array's settings from a layout script
# Only the plain set commands run, in a safe interpreter, so Magic is not needed.
proc array_settings {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} { continue }
        if {[regexp {^\s*set\s+(pattern|unit_side|fraction_w|fraction_l)\s} $command]} {
            $reader eval $command
        }
        set command ""
    }
    set settings {}
    foreach name {pattern unit_side fraction_w fraction_l} {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            error "$path sets no $name"
        }
        dict set settings $name [$reader eval [list set $name]]
    }
    interp delete $reader
    return $settings
}

# Find each side's centroid in rows and columns
# Whole units weigh 1 and the fractional plates (P, N) weigh fraction.
proc centroids {pattern fraction} {
    set columns [llength [lindex $pattern 0]]
    foreach side {p n} {
        set weight($side) 0.0
        set row_sum($side) 0.0
        set column_sum($side) 0.0
    }
    set r 0
    foreach row $pattern {
        if {[llength $row] != $columns} {
            error "row $r has [llength $row] units, not $columns"
        }
        set c 0
        foreach unit $row {
            switch -exact -- $unit {
                p - n { set side $unit; set w 1.0 }
                P - N { set side [string tolower $unit]; set w $fraction }
                default { error "unit $unit at row $r column $c is not p, n, P or N" }
            }
            set weight($side) [expr {$weight($side) + $w}]
            set row_sum($side) [expr {$row_sum($side) + $w * $r}]
            set column_sum($side) [expr {$column_sum($side) + $w * $c}]
            incr c
        }
        incr r
    }
    set result {}
    foreach side {p n} {
        if {$weight($side) == 0} { error "the pattern has no $side unit" }
        dict set result $side [list [expr {$row_sum($side) / $weight($side)}] [expr {$column_sum($side) / $weight($side)}]]
    }
    return $result
}

# Round a centroid for comparison
proc rounded {centre} {
    lmap value $centre { format %.3f $value }
}

# Count each kind of unit
proc units {pattern} {
    set count [dict create p 0 n 0 P 0 N 0]
    foreach row $pattern {
        foreach unit $row { dict incr count $unit }
    }
    return $count
}

puts "layout: reading the array pattern of layout/intcore.tcl"
set drawn [array_settings [file join $root layout intcore.tcl]]
set drawn_pattern [dict get $drawn pattern]
set drawn_fraction [expr {[dict get $drawn fraction_w] * [dict get $drawn fraction_l] / [dict get $drawn unit_side] ** 2}]

test centroid-known {a two by two checkerboard puts both sides at its centre} -body {
    set found [centroids {{p n} {n p}} 0.5]
    list [rounded [dict get $found p]] [rounded [dict get $found n]]
} -result {{0.500 0.500} {0.500 0.500}}

test centroid-rows {p in the first row and n in the second sit a full row apart} -body {
    set found [centroids {{p p p} {n n n}} 0.5]
    list [rounded [dict get $found p]] [rounded [dict get $found n]]
} -result {{0.000 1.000} {1.000 1.000}}

test centroid-fraction {a fractional plate pulls its side by its weight} -body {
    set found [centroids {{p P} {n n}} 0.5]
    rounded [dict get $found p]
} -result {0.000 0.333}

test centroid-old-pattern {the earlier pattern's whole units sit at rows 1.385 and 1.615} -body {
    set old [array_settings [file join $cases layout_old_pattern.tcl]]
    set found [centroids [dict get $old pattern] 0.0]
    list [rounded [dict get $found p]] [rounded [dict get $found n]]
} -result {{1.385 3.000} {1.615 3.000}}

test centroid-old-pattern-swapped {swapping p and n in the earlier pattern swaps the rows} -body {
    set old [array_settings [file join $cases layout_old_pattern.tcl]]
    set swapped [string map {p n n p P N N P} [dict get $old pattern]]
    set found [centroids $swapped 0.0]
    list [rounded [dict get $found p]] [rounded [dict get $found n]]
} -result {{1.615 3.000} {1.385 3.000}}

puts "layout: checking the drawn pattern's centroids"

test drawn-units {the drawn pattern holds 13 whole units and one fractional plate a side} -body {
    units $drawn_pattern
} -result {p 13 n 13 P 1 N 1}

test drawn-whole-centroid {the drawn pattern's p and n whole units share one centroid} -body {
    set found [centroids $drawn_pattern 0.0]
    lassign [dict get $found p] p_row p_column
    lassign [dict get $found n] n_row n_column
    list [expr {abs($p_row - $n_row) < 1e-12}] [expr {abs($p_column - $n_column) < 1e-12}] [rounded [dict get $found p]]
} -result {1 1 {1.538 3.000}}

test drawn-weighted-centroid {weighted by capacitance, p and n share a row and lie 0.07 of a pitch apart along it} -body {
    set found [centroids $drawn_pattern $drawn_fraction]
    lassign [dict get $found p] p_row p_column
    lassign [dict get $found n] n_row n_column
    list [expr {abs($p_row - $n_row) < 1e-12}] [format %.2f [expr {abs($p_column - $n_column)}]]
} -result {1 0.07}

puts "layout: checking bad inputs"

test settings-missing-pattern {a script that sets no pattern fails} -body {
    array_settings [file join $cases layout_no_pattern.tcl]
} -returnCodes error -match glob -result {*sets no pattern}

test settings-missing-file {a missing script fails} -body {
    array_settings [file join $cases layout_nothing_here.tcl]
} -returnCodes error -match glob -result {couldn't open*}

test centroid-ragged {a short row fails} -body {
    centroids [dict get [array_settings [file join $cases layout_ragged_pattern.tcl]] pattern] 0.5
} -returnCodes error -result {row 1 has 3 units, not 4}

test centroid-unknown-unit {a unit that is not p, n, P or N fails} -body {
    centroids {{p n} {n x}} 0.5
} -returnCodes error -result {unit x at row 1 column 1 is not p, n, P or N}

test centroid-one-side {a pattern with no n unit fails} -body {
    centroids {{p p} {p P}} 0.5
} -returnCodes error -result {the pattern has no n unit}

cleanupTests
