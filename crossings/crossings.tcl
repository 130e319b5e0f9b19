# Crossings beyond the CI corners

# Each block's shortest bench runs once at every crossing that the specification's ranges
# allow beyond the CI corners. Slow and cold is the ss_cold corner already. The results go
# to doc/crossings.md with the command that made each.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder build/crossings
set workers [expr {[info exists env(CROSSINGS_WORKERS)] ? $env(CROSSINGS_WORKERS) : 4}]
set base [expr {[info exists env(CROSSINGS_BASE)] ? $env(CROSSINGS_BASE) : "signoff/sawladder.toml"}]

# Crossings
# A corner crossing adds one corner to the project's configuration. A duty crossing runs at
# tt with every 40 MHz clock source rewritten to the given high time.
set crossings {
    ff_hot_low {corner {process ff vdd 1.08 temp 125 res bcs cap bcs hbt bcs} about "ff transistors at 125 C and 1.08 V"}
    ss_bcs     {corner {process ss vdd 1.08 temp 125 res bcs cap bcs hbt bcs} about "ss transistors with bcs passives, 1.08 V, 125 C"}
    ff_wcs     {corner {process ff vdd 1.32 temp -40 res wcs cap wcs hbt wcs} about "ff transistors with wcs passives, 1.32 V, -40 C"}
    duty47     {duty 0.47 about "clock high 47 % of the period, tt"}
    duty53     {duty 0.53 about "clock high 53 % of the period, tt"}
}

# Benches
# Give each block its shortest bench, the figure to report where no row judges it, and its crossings.
# The whole filter comes first, so that its long runs start at once.
set benches {
    {sawladder filter_impulse f3db_mhz {ff_hot_low ss_bcs ff_wcs duty47 duty53}}
    {clkgen clkgen_edges window_min_ns {ff_hot_low ss_bcs ff_wcs duty47 duty53}}
    {bias bias_startup startup_us {ff_hot_low ss_bcs ff_wcs}}
    {"opamp, cmfb" opamp_loop pm_dm_deg {ff_hot_low ss_bcs ff_wcs}}
    {"opamp, cmfb" opamp_rails rails_cm_error_mv {ff_hot_low ss_bcs ff_wcs}}
    {nsw switch_time switch_tau_ns {ff_hot_low ss_bcs ff_wcs}}
    {ladder ladder_settling settling_error_pct {ff_hot_low ss_bcs ff_wcs}}
}

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rewrite one string a known number of times
proc rewrite {text from to count path} {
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

# Duty-cycle decks
# Copy the clocked decks with the clock's high time set by the duty cycle.
proc duty_configuration {name duty} {
    global folder
    set high [format %.4gn [expr {$duty * 25.0 - 0.2}]]
    set fixture [slurp benches/filter_fixture.spice]
    set fixture [rewrite $fixture "0.2n 0.2n 12.3n 25n" "0.2n 0.2n $high 25n" 3 benches/filter_fixture.spice]
    spill $folder/$name/filter_fixture.spice $fixture
    set impulse [slurp benches/filter_impulse.sp]
    set impulse [rewrite $impulse {$ROOT/benches/filter_fixture.spice} "\$ROOT/$folder/$name/filter_fixture.spice" 1 benches/filter_impulse.sp]
    spill $folder/$name/filter_impulse.sp $impulse
    set edges [slurp benches/clkgen_edges.sp]
    set edges [rewrite $edges "duty=0.47" "duty=$duty" 1 benches/clkgen_edges.sp]
    spill $folder/$name/clkgen_edges.sp $edges
    set configuration [slurp $::base]
    foreach bench {filter_impulse clkgen_edges} {
        set configuration [rewrite $configuration "deck = \"benches/$bench.sp\"" "deck = \"$folder/$name/$bench.sp\"" 1 $::base]
    }
    spill $folder/$name.toml $configuration
    return tt
}

# Corner configuration
# Include the project's configuration (or CROSSINGS_BASE) and add the one corner.
proc corner_configuration {name settings} {
    global folder
    set text "include = \"$::base\"\n\n\[\[corner\]\]\nname = \"$name\"\n"
    dict for {key value} $settings {
        if {[string is double -strict $value]} {
            append text "$key = $value\n"
        } else {
            append text "$key = \"$value\"\n"
        }
    }
    spill $folder/$name.toml $text
    return $name
}

# Write the configurations
file mkdir $folder
set corner_of {}
dict for {name crossing} $crossings {
    if {[dict exists $crossing duty]} {
        dict set corner_of $name [duty_configuration $name [dict get $crossing duty]]
    } else {
        dict set corner_of $name [corner_configuration $name [dict get $crossing corner]]
    }
}

# List the jobs
# CROSSINGS_BENCHES may name a few benches to run alone.
set jobs {}
foreach entry $benches {
    lassign $entry block bench figure names
    if {[info exists env(CROSSINGS_BENCHES)] && $bench ni $env(CROSSINGS_BENCHES)} {
        continue
    }
    foreach name $names {
        lappend jobs [list $block $bench $figure $name]
    }
}
puts "crossings: [llength $jobs] runs on $workers workers"

# Run the jobs
# Keep up to the given number of signoff sim runs going, each in its own configuration's folder.
# Pass --samples 0, or the mismatch rows would run 30 samples of their bench at every crossing.
set running 0
set next 0
set results {}
proc start_next {} {
    global jobs next running folder corner_of
    while {$running < $::workers && $next < [llength $jobs]} {
        lassign [lindex $jobs $next] block bench figure name
        set command [list signoff sim $folder/$name.toml $bench --corner [dict get $corner_of $name] --samples 0]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set ::output($next) ""
        fileevent $channel readable [list finish $channel $next $command]
        puts "crossings: start $bench at $name"
        incr running
        incr next
    }
}
proc finish {channel index command} {
    global running results folder
    append ::output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    dict set results $index [list $command $code]
    incr running -1
    lassign [lindex $::jobs $index] block bench figure name
    spill $folder/$name.$bench.log $::output($index)
    puts "crossings: done $bench at $name, exit $code"
    if {$running == 0 && $::next >= [llength $::jobs]} {
        set ::done 1
    }
    start_next
}
# CROSSINGS_REPORT=1 only writes the page again from the logs of an earlier run, and a job
# with no log is written as not run.
if {[info exists env(CROSSINGS_REPORT)]} {
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lassign [lindex $jobs $index] block bench figure name
        set command [list signoff sim $folder/$name.toml $bench --corner [dict get $corner_of $name] --samples 0]
        dict set results $index [list $command [expr {[file exists $folder/$name.$bench.log] ? 0 : "none"}]]
    }
} else {
    start_next
    vwait done
}

# Read one run's log
# Return its rows as {name state text}, and the figure printed on the bench's line.
proc read_log {path bench figure} {
    if {![file exists $path]} {
        return [list {} "no log"]
    }
    set rows {}
    set value "not printed"
    foreach line [split [slurp $path] \n] {
        if {[regexp {^row (\S+), ([a-z ]+): (.*)$} $line -> row state text]} {
            lappend rows [list $row $state $text]
        } elseif {[regexp "^$bench \\S+: (.*)\$" $line -> pairs]} {
            foreach pair [split $pairs ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key number] && $key eq $figure} {
                    set value $number
                }
            }
        }
    }
    return [list $rows $value]
}

# Write the table
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set lines {}
set misses 0
foreach index [lsort -integer [dict keys $results]] {
    lassign [lindex $jobs $index] block bench figure name
    lassign [dict get $results $index] command code
    lassign [read_log $folder/$name.$bench.log $bench $figure] rows value
    set run "`[join $command]`, $date"
    if {$code eq "none"} {
        lappend lines "| $block | $bench | $name | $figure | not run | not measured | `[join $command]` |"
        incr misses
        continue
    }
    if {$code != 0 && [llength $rows] == 0} {
        lappend lines "| $block | $bench | $name | $figure | $value | run failed (exit $code) | $run |"
        incr misses
        continue
    }
    if {[llength $rows] == 0} {
        lappend lines "| $block | $bench | $name | $figure | $value | no row judges it here | $run |"
        continue
    }
    foreach row $rows {
        lassign $row row state text
        if {[string match met* $state]} {
            set word pass
        } elseif {[string match "not measured*" $state]} {
            set word "not measured"
            incr misses
        } else {
            set word miss
            incr misses
        }
        lappend lines "| $block | $bench | $name | $row | [string map {| /} $text] | $word | $run |"
    }
}

# Write the document
set text "<!-- Generated by crossings/crossings.tcl (make crossings). -->\n# Crossings\n\n"
append text "These runs take each block's shortest bench beyond the four CI corners, to the crossings that the specification's supply, temperature and clock ranges allow. Slow and cold is the ss_cold corner already. `make crossings` runs them outside CI and writes this page. A row that a crossing misses is either mended and kept as a project row, or stays listed here and in `signoff/pending`. A row marked not measured had no run behind it when this page was written, and stands in `signoff/pending` too.\n\n"
append text "Each crossing's configuration includes `$base` and is written to `$folder/`.\n\n"
append text "| Crossing | Conditions |\n|---|---|\n"
dict for {name crossing} $crossings {
    append text "| $name | [dict get $crossing about] |\n"
}
append text "\n| Block | Bench | Crossing | Row or figure | Figure | Pass or miss | Run |\n|---|---|---|---|---|---|---|\n"
append text [join $lines \n]\n
spill doc/crossings.md $text
puts "crossings: [llength $lines] lines written to doc/crossings.md, $misses missed or failed"
