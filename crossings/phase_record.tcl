# Phase-locked record
# At a duty other than 50 % the clock's fall no longer sits half a period after its rise, so a
# record sampled every half period would read the output after a short phase has ended. This
# writes a waveform whose point at edge + k half periods holds the output at the end of phase
# k: the clock's rise for even k and its fall, duty periods after the rise, for odd k. The
# project's measurements then read it on their usual half-period grid.

source [file join [file dirname [file dirname [file normalize [info script]]]] measure spectrum.tcl]

namespace eval phase_record {}

# Source time of one sample
# Sample k of a record that starts at a clock rise sits at that rise plus whole periods, and
# odd samples a duty's share of a period later.
proc phase_record::source_time {edge duty period k} {
    set whole [expr {int(floor($k / 2.0))}]
    set odd [expr {$k - 2 * $whole}]
    expr {$edge + $whole * $period + $odd * $duty * $period}
}

# Write the phase-locked waveform
# Reads NAME in the folder and writes NAME's root with _phases.txt beside it, holding every
# half-period point whose source time lies within the record. Returns the written path.
proc phase_record::write {folder name edge duty {period 25e-9}} {
    foreach {label value} [list edge $edge duty $duty period $period] {
        if {![string is double -strict $value]} {
            error "phase record: $label '$value' is no number"
        }
    }
    if {$duty <= 0.0 || $duty >= 1.0} {
        error "phase record: duty $duty lies outside 0 to 1"
    }
    if {$period <= 0.0} {
        error "phase record: period $period is not positive"
    }
    set path [file join $folder $name]
    lassign [spectrum::read_wave $path] times values
    set first [lindex $times 0]
    set last [lindex $times end]
    set half [expr {$period / 2.0}]

    # Find the first sample within the record
    set k [expr {int(floor(($first - $edge) / $half)) - 2}]
    while {[source_time $edge $duty $period $k] < $first} {
        incr k
    }

    # Interpolate each sample
    set lines {}
    set index 0
    while {[set time [source_time $edge $duty $period $k]] <= $last} {
        lassign [spectrum::interpolate $times $values $index $time] index value
        lappend lines [format "%.12e %.12e" [expr {$edge + $k * $half}] $value]
        incr k
    }
    if {[llength $lines] < 2} {
        error "phase record: $path holds fewer than two phase ends"
    }
    set output [file join $folder "[file rootname $name]_phases.txt"]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts "phase record: [llength $lines] phase ends of $name at duty $duty"
    return $output
}
