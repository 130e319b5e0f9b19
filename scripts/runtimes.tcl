# Bench run times

# Prints a Markdown table of each bench's time at each corner from a signoff build folder,
# build/signoff/NAME/spec/BENCH/CORNER. Wall time runs from the cells file that signoff writes
# first to the last file written. CPU time comes from the record of scripts/cputime.tcl, which
# gives each process's CPU seconds with its run folder.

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

# CPU time of one run
# Return the minutes of every recorded process whose folder is the run's or lies inside it, or
# an empty string when none is.
proc runtimes::cpu_minutes {entries folder} {
    set folder [file normalize $folder]
    set total ""
    foreach entry $entries {
        lassign $entry seconds path
        if {$path eq $folder || [string match "$folder/*" $path]} {
            set total [expr {($total eq "" ? 0 : $total) + $seconds}]
        }
    }
    return [expr {$total eq "" ? "" : $total / 60.0}]
}

# CPU time of a whole record
proc runtimes::cpu_total {entries} {
    if {[llength $entries] == 0} {
        error "the CPU record holds no process"
    }
    set total 0.0
    foreach entry $entries {
        set total [expr {$total + [lindex $entry 0]}]
    }
    return [expr {$total / 60.0}]
}

# Longest process of a record
# Returns its minutes and its folder.
proc runtimes::cpu_longest {entries} {
    if {[llength $entries] == 0} {
        error "the CPU record holds no process"
    }
    set longest [lindex $entries 0]
    foreach entry $entries {
        if {[lindex $entry 0] > [lindex $longest 0]} {
            set longest $entry
        }
    }
    return [list [expr {[lindex $longest 0] / 60.0}] [lindex $longest 1]]
}

# Table of a build folder
# Corners come in the order given, and samples (CORNER_sample_N) are summed under their corner.
# With a CPU record each cell gives CPU minutes, otherwise wall minutes.
proc runtimes::table {spec corners {entries {}}} {
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set lines [list "| Bench | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"]
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set cells {}
        foreach corner $corners {
            set total ""
            foreach run [glob -nocomplain -type d -directory $bench $corner ${corner}_sample_*] {
                if {[llength $entries] > 0} {
                    set time [cpu_minutes $entries $run]
                } else {
                    set time [minutes $run]
                }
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
    set entries {}
    if {[lindex $argv 0] eq "--cpu"} {
        source [file join [file dirname [file normalize [info script]]] cputime.tcl]
        if {[catch {cputime::read_record [lindex $argv 1]} entries]} {
            puts stderr "runtimes: $entries"
            exit 1
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/runtimes.tcl ?--cpu RECORD? SPEC_FOLDER CORNER ..."
        exit 2
    }
    if {[catch {
        puts [runtimes::table [lindex $argv 0] [lrange $argv 1 end] $entries]
        if {$entries ne ""} {
            puts [format "All recorded processes: %.1f CPU minutes" [runtimes::cpu_total $entries]]
            lassign [runtimes::cpu_longest $entries] minutes folder
            puts [format "Longest process: %.1f CPU minutes in %s" $minutes $folder]
        }
    } message]} {
        puts stderr "runtimes: $message"
        exit 1
    }
}
