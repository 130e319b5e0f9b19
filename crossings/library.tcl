# Crossing procedures
# crossings.tcl and its tests source these: the configurations, the duty crossings' bench
# copies, the jobs' commands, the logs' rows and the page's tables.

namespace eval crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Clock of the whole-filter fixture
    # Its pulse's high time is half a period less one 0.2 ns edge at 50 % duty.
    variable period 25e-9
    variable edge 0.2e-9
    variable fixture_clock "0.2n 0.2n 12.3n 25n"
}

# Read a whole file
proc crossings::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc crossings::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rewrite one string a known number of times
proc crossings::rewrite {text from to count path} {
    set found 0
    set start 0
    while {[set at [string first $from $text $start]] >= 0} {
        incr found
        set start [expr {$at + [string length $from]}]
    }
    if {$found != $count} {
        error "$path holds '$from' $found times, not $count"
    }
    return [string map [list $from $to] $text]
}

# Check a duty
proc crossings::check_duty {duty} {
    if {![string is double -strict $duty] || $duty <= 0.3 || $duty >= 0.7} {
        error "duty '$duty' is no number between 0.3 and 0.7"
    }
}

# Fixture clock at a duty
# Returns the pulse's tail with the high time that puts the clock's fall the duty's share of
# a period after its rise, both at mid-supply.
proc crossings::fixture_clock {duty} {
    variable period
    variable edge
    check_duty $duty
    set high [expr {($duty * $period - $edge) * 1e9}]
    format "0.2n 0.2n %.4gn 25n" $high
}

# Corner configuration
# Includes the base configuration and adds the one corner.
proc crossings::corner_configuration {path base name settings} {
    set text "include = \"$base\"\n\n\[\[corner\]\]\nname = \"$name\"\n"
    dict for {key value} $settings {
        if {[string is double -strict $value]} {
            append text "$key = $value\n"
        } else {
            append text "$key = \"$value\"\n"
        }
    }
    spill $path $text
}

# Duty bench copy
# Writes a copy of the project's root under the folder in which benches/ is a real folder and
# every other entry a link to the project's own. The fixture's clock takes the duty, and the
# whole-filter benches read their records at each phase's end. clock_skew keeps its ideal
# 50 % clock, so the model beside the transistors runs at 50 % duty.
proc crossings::duty_root {folder duty} {
    variable root
    variable here
    variable fixture_clock
    check_duty $duty
    file mkdir [file join $folder benches]

    # Link the project's entries
    # Write the copy again in place, since a run may be reading an earlier one.
    foreach entry [glob -directory $root -tails *] {
        set link [file join $folder $entry]
        if {$entry ne "benches" && [catch {file readlink $link}]} {
            file link -symbolic $link [file join $root $entry]
        }
    }

    # Copy the benches
    foreach path [glob -directory [file join $root benches] *] {
        file copy -force $path [file join $folder benches]
    }
    set fixture [file join $folder benches filter_fixture.spice]
    spill $fixture [rewrite [slurp $fixture] $fixture_clock [fixture_clock $duty] 1 $fixture]

    # Read the impulse at each phase's end
    set record [file join $here phase_record.tcl]
    set bench [file join $folder benches filter_impulse.tcl]
    set text [slurp $bench]
    set text [rewrite $text "source \[file join" "source [list $record]\nsource \[file join" 1 $bench]
    set text [rewrite $text "\[list impulse.txt \$edge " \
        "\[list \[phase_record::write \$folder impulse.txt \$edge $duty\] \$edge " 1 $bench]
    spill $bench $text

    # Read both tones at each phase's end
    set bench [file join $folder benches filter_thd.tcl]
    set text [slurp $bench]
    set text [rewrite $text "source \[file join" "source [list $record]\nsource \[file join" 1 $bench]
    set text [rewrite $text "\[list tone.txt \$start 12.5e-9 96 4 tone.txt 10 \$small_start\]" \
        "\[list \[set phases \[phase_record::write \$folder tone.txt \$start $duty\]\] \$start 12.5e-9 96 4 \$phases 10 \$small_start\]" \
        1 $bench]
    spill $bench $text
}

# Duty configuration
# Copies the base configuration with the whole-filter benches' commands pointed at the bench
# copy, since an including file can't change a bench.
proc crossings::duty_configuration {path base copy} {
    set text [slurp $base]
    foreach bench {filter_impulse filter_thd} {
        set text [rewrite $text "command = \"tclsh benches/$bench.tcl\"" \
            "command = \"tclsh $copy/benches/$bench.tcl\"" 1 $base]
    }
    spill $path $text
}

# Command of one job
# A corner crossing runs at its own corner. A duty crossing runs at tt, the whole filter
# through its own configuration and clkgen_edges with its duty parameter set.
proc crossings::command {folder base name crossing bench} {
    set out [file join $folder runs $name.$bench]
    if {[dict exists $crossing duty]} {
        set duty [dict get $crossing duty]
        if {$bench in {filter_impulse filter_thd}} {
            set command [list signoff sim $folder/$name.toml $bench --corner tt]
        } elseif {$bench eq "clkgen_edges"} {
            set command [list signoff sim $base $bench --corner tt --at duty=$duty]
        } else {
            error "$bench has no duty crossing"
        }
    } else {
        set command [list signoff sim $folder/$name.toml $bench --corner $name]
    }
    concat $command [list --samples 0 -j 1 --out $out]
}

# Read one run's log
# Returns its state, its rows as {name state text} and the named figure: finished when the
# log ends with signoff's closing line, unfinished when it stops before it, no log when there
# is none. The figure comes from the bench's line, or from a "name = value" line of the run's
# own logs (a deck's run.log, a command's command.log), since the bench's line lists only the
# first figures.
proc crossings::read_log {path bench figure {out {}}} {
    if {![file exists $path]} {
        return [list "no log" {} "not printed"]
    }
    set rows {}
    set value "not printed"
    set state unfinished
    foreach line [split [slurp $path] \n] {
        if {[regexp {^row (\S+), ([a-z ]+): (.*)$} $line -> row verdict text]} {
            lappend rows [list $row $verdict $text]
        } elseif {[regexp "^$bench \\S+: (.*)\$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key number] && $key eq $figure} {
                    set value $number
                }
            }
        } elseif {[string match "Not a sign-off*" $line]} {
            set state finished
        }
    }
    if {$value eq "not printed" && $out ne {}} {
        set figures [run_figures $out $bench]
        if {[dict exists $figures $figure]} {
            set value [dict get $figures $figure]
        }
    }
    return [list $state $rows $value]
}

# Figures of one run's own logs
# Returns every "name = number" line of a deck's run.log or a command's command.log in the
# run's out folder.
proc crossings::run_figures {out bench} {
    set figures {}
    foreach log [glob -nocomplain [file join $out spec $bench * run.log] [file join $out spec $bench * command.log]] {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name number]
                    && [string is double -strict $number]} {
                dict set figures $name $number
            }
        }
    }
    return $figures
}

# Figure table of the whole filter
# One line a crossing with the named figures of its run, or the run's state where it has
# none.
proc crossings::figure_lines {bench names crossings states outs} {
    set lines [list "| Crossing | [join $names { | }] |" "|---[string repeat |--- [llength $names]]|"]
    foreach name $crossings {
        set state [dict get $states $name]
        if {$state ne "finished"} {
            set cells [lrepeat [llength $names] [expr {$state eq "no log" ? "not run" : "not finished"}]]
        } else {
            set figures [run_figures [dict get $outs $name] $bench]
            set cells [lmap figure $names {
                expr {[dict exists $figures $figure] ? [format %.4g [dict get $figures $figure]] : "not printed"}
            }]
        }
        lappend lines "| $name | [join $cells { | }] |"
    }
    return $lines
}

# Judge one row's state
proc crossings::verdict {state} {
    if {[string match met* $state]} {
        return pass
    } elseif {[string match "not measured*" $state]} {
        return "not measured"
    }
    return miss
}

# Table lines of one job
# Returns the lines and the count of misses and runs without a figure.
proc crossings::job_lines {block bench name figure command state code rows value run} {
    set command "`[join $command]`"
    if {$state eq "no log"} {
        return [list [list "| $block | $bench | $name | $figure | not run | not measured | $command |"] 1]
    }
    if {$state eq "unfinished"} {
        return [list [list "| $block | $bench | $name | $figure | not finished | not measured | $command, $run |"] 1]
    }
    if {[llength $rows] == 0} {
        if {$code ne "" && $code != 0} {
            return [list [list "| $block | $bench | $name | $figure | $value | run failed (exit $code) | $command, $run |"] 1]
        }
        return [list [list "| $block | $bench | $name | $figure | $value | no row judges it here | $command, $run |"] 0]
    }
    set lines {}
    set misses 0
    foreach row $rows {
        lassign $row row verdict text
        set word [verdict $verdict]
        if {$word ne "pass"} {
            incr misses
        }
        lappend lines "| $block | $bench | $name | $row | [string map {| /} $text] | $word | $command, $run |"
    }
    list $lines $misses
}

# Earlier rows of a page
# Returns the table rows of an earlier page whose Run column holds a date, keyed by bench and
# crossing, so that a job with no log keeps its last figures.
proc crossings::earlier_rows {path} {
    set earlier {}
    if {![file exists $path]} {
        return $earlier
    }
    foreach line [split [slurp $path] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 7 && [regexp {\d{4}-\d\d-\d\d} [lindex $cells 6]]
                && [lindex $cells 5] ni {"not measured"}} {
            dict lappend earlier [lindex $cells 1],[lindex $cells 2] $line
        }
    }
    return $earlier
}
