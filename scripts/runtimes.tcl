# Bench run times

# Prints a Markdown table of each bench's wall time at each corner from a signoff build
# folder, build/signoff/NAME/spec/BENCH/CORNER. A run starts when signoff writes its cells
# file and ends with the last file it writes.

namespace eval runtimes {}

# Time of one run
# Return minutes from the cells file that starts every run to the last file written, or an
# empty string when the run has no cells file.
proc runtimes::minutes {folder} {
    set start [file join $folder cells.spice]
    if {![file exists $start]} {
        return ""
    }
    set end 0
    foreach path [glob -nocomplain -type f -directory $folder *] {
        set end [expr {max($end, [file mtime $path])}]
    }
    return [expr {($end - [file mtime $start]) / 60.0}]
}

# Table of a build folder
# Corners come in the order given, and samples (CORNER_sample_N) are summed under their corner.
proc runtimes::table {spec corners} {
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set lines [list "| Bench | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set cells {}
        foreach corner $corners {
            set total ""
            foreach run [glob -nocomplain -type d -directory $bench $corner ${corner}_sample_*] {
                set time [minutes $run]
                if {$time ne ""} {
                    set total [expr {($total eq "" ? 0 : $total) + $time}]
                }
            }
            lappend cells [expr {$total eq "" ? "" : [format "%.1f min" $total]}]
        }
        lappend lines "| [file tail $bench] | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Print the table
if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/runtimes.tcl SPEC_FOLDER CORNER ..."
        exit 2
    }
    if {[catch {puts [runtimes::table [lindex $argv 0] [lrange $argv 1 end]]} message]} {
        puts stderr "runtimes: $message"
        exit 1
    }
}
