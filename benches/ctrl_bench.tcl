# Sequencer bench
# Compiles the self-checking bench and the reset test with the sequencer's RTL under Icarus,
# runs both in $SIGNOFF_DIR and prints their counts as figures. The RTL defaults to rtl/ctrl.sv
# and may be given as the one argument.

namespace eval ctrl_bench {}

# Read one summary line
# The line is the bench's name followed by each field and its count, in order. Progress lines
# carry a colon after the name, so any other line that starts with the name is a summary.
proc ctrl_bench::read_summary {text name fields} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[lindex [split $line] 0] eq $name} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$name printed no summary line"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] summary lines"
    }
    set line [lindex $lines 0]
    set pattern "^$name"
    foreach field $fields {
        append pattern " $field (\\d+)"
    }
    append pattern "\$"
    set counts [regexp -inline $pattern $line]
    if {$counts eq ""} {
        error "$name summary does not parse: $line"
    }
    set result {}
    foreach field $fields count [lrange $counts 1 end] {
        # Read each count as decimal even with leading zeros
        dict set result $field [scan $count %d]
    }
    return $result
}

# Read the self-checking bench's summary
proc ctrl_bench::read_check {text} {
    set result [read_summary $text ctrl_check {failures checks}]
    if {[dict get $result checks] == 0} {
        error "ctrl_check made no checks"
    }
    return $result
}

# Read the reset test's summary
# A test whose outputs were known before rst_n was driven did not start from unknown flops.
proc ctrl_bench::read_reset {text} {
    set result [read_summary $text ctrl_reset {unknown_outputs samples start_unknown}]
    if {[dict get $result samples] == 0} {
        error "ctrl_reset took no samples"
    }
    if {[dict get $result start_unknown] == 0} {
        error "ctrl_reset did not start from unknown outputs"
    }
    return $result
}

# Run one command, echo its output as it comes and keep it in a log
proc ctrl_bench::run {command log} {
    set channel [open |[list {*}$command 2>@1] r]
    set output [open $log w]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $line
        puts $output $line
        append text $line \n
    }
    close $output
    if {[catch {close $channel} message]} {
        error "[lindex $command 0] failed: $message"
    }
    return $text
}

# Compile and run both benches
proc ctrl_bench::main {root folder rtl} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
        # Name the version in use
        # Two versions of Icarus may be installed, and the path picks one.
        if {[catch {exec $tool -V 2>@1} version]} {
            error "$tool -V failed: $version"
        }
        puts "ctrl_bench: [lindex [split $version \n] 0] at [lindex [auto_execok $tool] 0]"
    }
    if {![file isfile $rtl]} {
        error "missing RTL $rtl"
    }
    set texts {}
    foreach bench {ctrl_check ctrl_reset} {
        set source [file join $root benches $bench.sv]
        if {![file isfile $source]} {
            error "missing bench $source"
        }
        set program [file join $folder $bench.vvp]
        puts "ctrl_bench: compiling $bench"
        run [list iverilog -g2012 -o $program $source $rtl] [file join $folder $bench.compile.log]
        puts "ctrl_bench: running $bench"
        dict set texts $bench [run [list vvp -n $program] [file join $folder $bench.log]]
    }
    set check [read_check [dict get $texts ctrl_check]]
    set reset [read_reset [dict get $texts ctrl_reset]]
    puts "failures = [dict get $check failures]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

# Run only when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "ctrl_bench: SIGNOFF_DIR is not set"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/ctrl_bench.tcl ?rtl?"
        exit 2
    }
    set rtl [file join $root rtl ctrl.sv]
    if {[llength $argv] == 1} {
        set rtl [file normalize [lindex $argv 0]]
    }
    if {[catch {ctrl_bench::main $root $env(SIGNOFF_DIR) $rtl} message]} {
        puts stderr "ctrl_bench: $message"
        exit 1
    }
}
