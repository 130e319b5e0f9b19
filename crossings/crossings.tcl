# Crossings beyond the CI corners

# The whole filter and each block's shortest bench run once at every crossing that the
# specification's ranges allow beyond the CI corners. Slow and cold is the ss_cold corner
# already. The results go to doc/crossings.md with the command that made each.

source [file join [file dirname [file normalize [info script]]] library.tcl]
cd $crossings::root
set folder build/crossings
set workers [expr {[info exists env(CROSSINGS_WORKERS)] ? $env(CROSSINGS_WORKERS) : 3}]
set base [expr {[info exists env(CROSSINGS_BASE)] ? $env(CROSSINGS_BASE) : "signoff/sawladder.toml"}]
set page doc/crossings.md

# Crossings
# A corner crossing adds one corner to the project's configuration. A duty crossing runs at
# tt with the clock high for the given share of the period.
set crossings {
    ff_hot_low {corner {process ff vdd 1.08 temp 125 res bcs cap bcs hbt bcs} about "ff transistors at 125 C and 1.08 V"}
    ss_bcs     {corner {process ss vdd 1.08 temp 125 res bcs cap bcs hbt bcs} about "ss transistors with bcs passives, 1.08 V, 125 C"}
    ff_wcs     {corner {process ff vdd 1.32 temp -40 res wcs cap wcs hbt wcs} about "ff transistors with wcs passives, 1.32 V, -40 C"}
    duty47     {duty 0.47 about "clock high 47 % of the period, tt"}
    duty53     {duty 0.53 about "clock high 53 % of the period, tt"}
}

# Benches
# Give each bench its block, the figure to report where no row judges it, and its crossings.
# The whole filter's impulse comes first, so that its long runs start at once, and its tones
# last.
set corners {ff_hot_low ss_bcs ff_wcs}
set all {ff_hot_low ss_bcs ff_wcs duty47 duty53}
set benches [list \
    [list sawladder filter_impulse f3db_mhz $all] \
    [list ladder ladder_settling settling_error_pct $corners] \
    [list clkgen clkgen_edges window_min_ns $all] \
    [list bias bias_startup startup_us $corners] \
    [list "opamp, cmfb" opamp_loop pm_dm_deg $corners] \
    [list "opamp, cmfb" opamp_rails rails_cm_error_mv $corners] \
    [list nsw switch_time switch_tau_ns $corners] \
    [list sawladder filter_thd thd_dbc $all] \
]

# Write the configurations
file mkdir $folder
dict for {name crossing} $crossings {
    if {[dict exists $crossing duty]} {
        set copy $folder/$name
        crossings::duty_root $copy [dict get $crossing duty]
        crossings::duty_configuration $folder/$name.toml $base $copy
    } else {
        crossings::corner_configuration $folder/$name.toml $base $name [dict get $crossing corner]
    }
    puts "crossings: wrote $folder/$name.toml"
}

# List the jobs
# CROSSINGS_BENCHES and CROSSINGS_NAMES may name a few benches or crossings to run alone.
set jobs {}
foreach entry $benches {
    lassign $entry block bench figure names
    if {[info exists env(CROSSINGS_BENCHES)] && $bench ni $env(CROSSINGS_BENCHES)} {
        continue
    }
    foreach name $names {
        if {[info exists env(CROSSINGS_NAMES)] && $name ni $env(CROSSINGS_NAMES)} {
            continue
        }
        set command [crossings::command $folder $base $name [dict get $crossings $name] $bench]
        lappend jobs [list $block $bench $figure $name $command]
    }
}

# Run the jobs
# Keep up to the given number of signoff sim runs going, each with its own out folder and one
# core. --samples 0 leaves out the mismatch rows, which would run 30 samples at every crossing.
set running 0
set next 0
set results {}
proc start_next {} {
    global jobs next running folder workers
    while {$running < $workers && $next < [llength $jobs]} {
        lassign [lindex $jobs $next] block bench figure name command
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set ::output($next) ""
        fileevent $channel readable [list finish $channel $next]
        puts "crossings: start $bench at $name"
        incr running
        incr next
    }
}
proc finish {channel index} {
    global running results folder
    append ::output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel}]
    dict set results $index $code
    incr running -1
    lassign [lindex $::jobs $index] block bench figure name
    crossings::spill $folder/$name.$bench.log $::output($index)
    puts "crossings: done $bench at $name, exit $code"
    if {$running == 0 && $::next >= [llength $::jobs]} {
        set ::done 1
    }
    start_next
}

# CROSSINGS_REPORT=1 only writes the page again from the logs of earlier runs, which may
# still be going.
if {[info exists env(CROSSINGS_REPORT)]} {
    puts "crossings: page from the logs in $folder"
} elseif {[llength $jobs] > 0} {
    puts "crossings: [llength $jobs] runs on $workers workers"
    start_next
    vwait done
}

# Write the table
# Every bench and crossing of the list has its lines, whether or not it ran this time. A job
# with no log keeps an earlier page's rows, which then go to their own table.
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set commit [string trim [exec git rev-parse --short=7 HEAD]]
set earlier [crossings::earlier_rows $page]
set lines {}
set kept {}
set misses 0
foreach entry $benches {
    lassign $entry block bench figure names
    foreach name $names {
        set command [crossings::command $folder $base $name [dict get $crossings $name] $bench]
        set log $folder/$name.$bench.log
        lassign [crossings::read_log $log $bench $figure [lindex $command end]] state rows value
        if {$state eq "no log" && [dict exists $earlier $bench,$name]} {
            lappend kept {*}[dict get $earlier $bench,$name]
            continue
        }
        set code ""
        foreach index [dict keys $results] {
            if {[lindex $jobs $index 4] eq $command} {
                set code [dict get $results $index]
            }
        }
        set made [clock format [file mtime [expr {[file exists $log] ? $log : $page}]] -format %Y-%m-%d -gmt 1]
        lassign [crossings::job_lines $block $bench $name $figure $command $state $code $rows $value "commit $commit, $made"] job_lines job_misses
        lappend lines {*}$job_lines
        incr misses $job_misses
    }
}

# Write the whole filter's figures
set figure_names {
    filter_impulse {dc_gain f3db_mhz ripple_db stopband_floor_db notch1_mhz notch1_db notch2_mhz notch2_db output_cm_offset_mv vcm_ripple_mv}
    filter_thd {thd_dbc gain_error_db image_dbc analog_power_mw output_cm_offset_mv}
}
set figure_text ""
dict for {bench names} $figure_names {
    set states {}
    set outs {}
    foreach name $all {
        set command [crossings::command $folder $base $name [dict get $crossings $name] $bench]
        dict set outs $name [lindex $command end]
        dict set states $name [lindex [crossings::read_log $folder/$name.$bench.log $bench {}] 0]
    }
    append figure_text "\n$bench, from each run's own log:\n\n[join [crossings::figure_lines $bench $names $all $states $outs] \n]\n"
}

# Write the document
set header "| Block | Bench | Crossing | Row or figure | Figure | Pass or miss | Run |\n|---|---|---|---|---|---|---|\n"
set text "<!-- Generated by crossings/crossings.tcl (make crossings). -->\n# Crossings\n\n"
append text "These runs take the whole filter and each block's shortest bench beyond the four CI corners, to the crossings that the specification's supply, temperature and clock ranges allow. Slow and cold is the ss_cold corner already. `make crossings` runs them outside CI, three at a time, and writes this page. A row that a crossing misses is either mended and kept as a project row, or stays listed here and in `signoff/pending`. A row marked not measured had no finished run behind it when this page was written, and stands in `signoff/pending` too.\n\n"
append text "Each corner crossing's configuration includes `$base` and adds its corner. A duty crossing runs at tt. Its clkgen_edges run sets the deck's duty parameter. Its whole-filter runs use a copy of `$base` whose filter_impulse and filter_thd commands run a copy of the benches in `$folder/NAME/`, where the fixture's clock is high for the duty's share of the period. That copy samples each record at the end of each phase, at the clock's rise and at its fall, since a record sampled every half period would read the short phase's output after it has ended. The model beside the transistors keeps clock_skew's ideal 50 % clock, so at a duty crossing the model's rows compare a 50 % model with the transistors at the crossing.\n\n"
append text "| Crossing | Conditions |\n|---|---|\n"
dict for {name crossing} $crossings {
    append text "| $name | [dict get $crossing about] |\n"
}
append text "\n## Runs on commit $commit\n\n$header[join $lines \n]\n"
append text "\n## The whole filter's figures\n\nThese are the figures that the whole-filter benches print beside their rows, at every crossing. A notch's depth is its attenuation against the DC gain.\n$figure_text"
if {[llength $kept] > 0} {
    append text "\n## Earlier runs\n\nThese rows come from earlier runs, dated in their Run column, whose logs are no longer in `$folder/`. A row without a commit ran on a design before commit $commit.\n\n$header[join $kept \n]\n"
}

# Add the findings
# crossings/findings.md holds the misses' causes and state, written by hand.
append text "\n[crossings::slurp crossings/findings.md]"
crossings::spill $page $text
puts "crossings: [llength $lines] lines written to $page, $misses missed or without a figure, [llength $kept] earlier rows kept"
