# Results table

# Prints a Markdown table of a signoff run's rows, one column per corner, from the
# spec/values.csv that the run leaves. Each figure carries the netlist it came from.

package require csv

namespace eval results {}

# Read values.csv
# Return a dict row -> corner -> {value unit netlist}, and the rows in file order.
proc results::read {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set table {}
    set order {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path has a line that does not parse: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path has a value that is not a number: $line"
        }
        if {$row ni $order} {
            lappend order $row
        }
        dict set table $row $where [list $value $unit $netlist]
    }
    return [list $order $table]
}

# Format the table
# Put each figure to five significant digits, marked e for an extracted netlist.
proc results::markdown {path corners} {
    lassign [read $path] order table
    set lines [list "| Row | Unit | [join $corners { | }] |" "|---|---[string repeat |--- [llength $corners]]|"]
    foreach row $order {
        set unit [lindex [dict get $table $row [lindex [dict keys [dict get $table $row]] 0]] 1]
        set cells {}
        foreach corner $corners {
            set cell ""
            foreach where [dict keys [dict get $table $row]] {
                if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
                    lassign [dict get $table $row $where] value - netlist
                    set cell [format %.5g $value]
                    if {$netlist ne "schematic"} {
                        append cell " ($netlist)"
                    }
                }
            }
            lappend cells $cell
        }
        lappend lines "| $row | $unit | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Print the table
if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/results.tcl VALUES_CSV CORNER ..."
        exit 2
    }
    if {[catch {puts [results::markdown [lindex $argv 0] [lrange $argv 1 end]]} message]} {
        puts stderr "results: $message"
        exit 1
    }
}
