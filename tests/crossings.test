# Crossing tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root crossings library.tcl]
source [file join $root crossings phase_record.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy a case into the scratch folder
proc scratch_case {name} {
    file copy -force [file join $::cases $name] [file join $::scratch $name]
    return $::scratch
}

# Read a phase record back
# Returns a dict of grid time in ns, rounded to 0.01 ns, to value.
proc read_record {path} {
    set record {}
    foreach line [split [string trim [crossings::slurp $path]] \n] {
        lassign $line time value
        dict set record [format %.2f [expr {$time * 1e9}]] $value
    }
    return $record
}

puts "crossings: phase records of a known ramp"
# The ramp's value in ns is its time in ns, so each point reads its source time.
test phase-record-47 {at 47 % an odd point reads the fall 11.75 ns after the rise} -body {
    set path [phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 0.47]
    set record [read_record $path]
    list [format %.4f [dict get $record 20.00]] [format %.4f [dict get $record 32.50]] \
        [format %.4f [dict get $record 57.50]] [format %.4f [dict get $record 7.50]]
} -result {20.0000 31.7500 56.7500 6.7500}

test phase-record-53 {at 53 % an odd point reads the fall 13.25 ns after the rise} -body {
    set path [phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 0.53]
    set record [read_record $path]
    list [format %.4f [dict get $record 32.50]] [format %.4f [dict get $record 45.00]]
} -result {33.2500 45.0000}

test phase-record-50 {at 50 % every point reads its own grid time} -body {
    set path [phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 0.5]
    set worst 0.0
    dict for {time value} [read_record $path] {
        set worst [expr {max($worst, abs($value - $time))}]
    }
    expr {$worst < 0.006}
} -result 1

test phase-record-span {the record keeps every phase end within the waveform and no other} -body {
    set path [phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 0.47]
    set times [dict keys [read_record $path]]
    list [lindex $times 0] [lindex $times end] [llength $times]
} -result {7.50 95.00 8}

test phase-record-name {the record goes beside its waveform with _phases in its name} -body {
    file tail [phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 0.47]
} -result crossings_ramp_phases.txt

puts "crossings: failed phase records"
test phase-record-garbled {a line that does not parse fails} -body {
    phase_record::write [scratch_case crossings_garbled.txt] crossings_garbled.txt 20e-9 0.47
} -returnCodes error -match glob -result {*line 41 does not parse*}

test phase-record-missing {a missing waveform fails} -body {
    phase_record::write $scratch crossings_none.txt 20e-9 0.47
} -returnCodes error -match glob -result {*missing}

test phase-record-duty {a duty outside 0 to 1 fails} -body {
    phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 47
} -returnCodes error -match glob -result {*outside 0 to 1}

test phase-record-word {a duty that is no number fails} -body {
    phase_record::write [scratch_case crossings_ramp.txt] crossings_ramp.txt 20e-9 half
} -returnCodes error -match glob -result {*duty 'half' is no number}

test phase-record-short {a waveform of 10 ns holds one phase end and fails} -body {
    phase_record::write [scratch_case crossings_short.txt] crossings_short.txt 20e-9 0.47
} -returnCodes error -match glob -result {*fewer than two phase ends}

puts "crossings: the fixture's clock"
test fixture-clock {each duty sets the high time to its share of 25 ns less one edge} -body {
    list [crossings::fixture_clock 0.47] [crossings::fixture_clock 0.53] [crossings::fixture_clock 0.5]
} -result {{0.2n 0.2n 11.55n 25n} {0.2n 0.2n 13.05n 25n} {0.2n 0.2n 12.3n 25n}}

test fixture-clock-project {the project's fixture holds the 50 % clock once} -body {
    set path [file join $root benches filter_fixture.spice]
    string length [crossings::rewrite [crossings::slurp $path] $crossings::fixture_clock x 1 $path]
} -match regexp -result {^[0-9]+$}

test fixture-clock-duty {a duty outside 0.3 to 0.7 fails} -body {
    crossings::fixture_clock 0.97
} -returnCodes error -match glob -result {*between 0.3 and 0.7}

test rewrite-count {a string found another number of times fails} -body {
    crossings::rewrite "a b a" a c 1 text
} -returnCodes error -result {text holds 'a' 2 times, not 1}

puts "crossings: configurations and commands"
test corner-configuration {a corner crossing includes the base and adds its corner} -body {
    set path [file join $scratch corner.toml]
    crossings::corner_configuration $path signoff/sawladder.toml ss_bcs {process ss vdd 1.08 temp 125 res bcs}
    crossings::slurp $path
} -result "include = \"signoff/sawladder.toml\"\n\n\[\[corner\]\]\nname = \"ss_bcs\"\nprocess = \"ss\"\nvdd = 1.08\ntemp = 125\nres = \"bcs\"\n"

test duty-configuration {the duty configuration runs both whole-filter benches from the copy} -body {
    set path [file join $scratch duty47.toml]
    crossings::duty_configuration $path [file join $root signoff sawladder.toml] build/crossings/duty47
    regexp -all {command = "tclsh build/crossings/duty47/benches/filter_(impulse|thd).tcl"} [crossings::slurp $path]
} -result 2

test duty-configuration-missing {a base without filter_thd's command fails} -body {
    crossings::duty_configuration [file join $scratch bad.toml] [file join $cases crossings_config.toml] copy
} -returnCodes error -match glob -result {*filter_thd.tcl"' 0 times, not 1}

test duty-root {the bench copy clocks the fixture at the duty and reads each phase's end} -body {
    set copy [file join $scratch duty53]
    crossings::duty_root $copy 0.53
    set fixture [crossings::slurp [file join $copy benches filter_fixture.spice]]
    set impulse [crossings::slurp [file join $copy benches filter_impulse.tcl]]
    set tone [crossings::slurp [file join $copy benches filter_thd.tcl]]
    list [regexp {pulse\(0 \{vdd\} 0 0.2n 0.2n 13.05n 25n\)} $fixture] \
        [regexp {phase_record::write \$folder impulse.txt \$edge 0.53} $impulse] \
        [regexp -all {phase_record::write \$folder tone.txt \$start 0.53\]\] \$start 12.5e-9 96 4 \$phases 10 \$small_start} $tone] \
        [file type [file join $copy spice]] [file type [file join $copy benches]]
} -result {1 1 1 link directory}

test command-corner {a corner crossing runs at its own corner} -body {
    crossings::command build/crossings signoff/sawladder.toml ss_bcs {corner {}} ladder_settling
} -result {signoff sim build/crossings/ss_bcs.toml ladder_settling --corner ss_bcs --samples 0 -j 1 --out build/crossings/runs/ss_bcs.ladder_settling}

test command-duty-filter {a duty crossing runs the whole filter at tt from its configuration} -body {
    crossings::command build/crossings signoff/sawladder.toml duty47 {duty 0.47} filter_impulse
} -result {signoff sim build/crossings/duty47.toml filter_impulse --corner tt --samples 0 -j 1 --out build/crossings/runs/duty47.filter_impulse}

test command-duty-clock {a duty crossing sets clkgen_edges' duty parameter} -body {
    crossings::command build/crossings signoff/sawladder.toml duty53 {duty 0.53} clkgen_edges
} -result {signoff sim signoff/sawladder.toml clkgen_edges --corner tt --at duty=0.53 --samples 0 -j 1 --out build/crossings/runs/duty53.clkgen_edges}

test command-duty-other {a bench with no duty parameter has no duty crossing} -body {
    crossings::command build/crossings signoff/sawladder.toml duty53 {duty 0.53} opamp_loop
} -returnCodes error -result {opamp_loop has no duty crossing}

puts "crossings: logs and pages"
test log-finished {a finished log gives its rows and the bench line's figure} -body {
    lassign [crossings::read_log [file join $cases crossings_log_finished.txt] filter_impulse f3db_mhz] state rows value
    list $state [llength $rows] [lindex $rows 2 0] [lindex $rows 2 1] $value
} -result {finished 4 vcm_shift {missed on the schematic} 9.95704}

test log-verdicts {met passes, missed and not measured do not} -body {
    lmap state {{met on the schematic} met {missed on the schematic} {not measured}} {crossings::verdict $state}
} -result {pass pass miss {not measured}}

test log-cut {a log without signoff's closing line is unfinished} -body {
    lindex [crossings::read_log [file join $cases crossings_log_cut.txt] filter_impulse f3db_mhz] 0
} -result unfinished

test log-none {a missing log reads as no log} -body {
    lindex [crossings::read_log [file join $cases crossings_log_none.txt] filter_impulse f3db_mhz] 0
} -result {no log}

test log-run-folder {a figure past the bench line comes from the run's own log} -body {
    lindex [crossings::read_log [file join $cases crossings_log_short.txt] filter_thd thd_dbc \
        [file join $cases crossings_out]] 2
} -result -72.5

test log-not-printed {a figure in neither log is not printed} -body {
    lindex [crossings::read_log [file join $cases crossings_log_short.txt] filter_thd snr_db \
        [file join $cases crossings_out]] 2
} -result {not printed}

test run-figures {a run's own log gives each number it prints and no progress line} -body {
    crossings::run_figures [file join $cases crossings_out] filter_thd
} -result {thd_dbc -72.5 image_dbc -81.25}

test figure-lines {a finished run gives its figures and the others their state} -body {
    crossings::figure_lines filter_thd {image_dbc thd_dbc power_mw} {duty47 duty53 ff_wcs} \
        {duty47 finished duty53 unfinished ff_wcs {no log}} \
        [list duty47 [file join $cases crossings_out] duty53 x ff_wcs y]
} -result {{| Crossing | image_dbc | thd_dbc | power_mw |} |---|---|---|---| {| duty47 | -81.25 | -72.5 | not printed |} {| duty53 | not finished | not finished | not finished |} {| ff_wcs | not run | not run | not run |}}

test job-lines-miss {each missed or unmeasured row counts} -body {
    lassign [crossings::read_log [file join $cases crossings_log_finished.txt] filter_impulse f3db_mhz] state rows value
    lassign [crossings::job_lines sawladder filter_impulse ff_hot_low f3db_mhz {signoff sim x} $state 1 $rows $value run] lines misses
    list [llength $lines] $misses [string match "*| vcm_shift | 5.2344 mV*| miss | `signoff sim x`, run |" [lindex $lines 2]]
} -result {4 2 1}

test job-lines-unfinished {an unfinished run is not measured} -body {
    lassign [crossings::job_lines sawladder filter_impulse ss_bcs f3db_mhz {signoff sim x} unfinished "" {} 9.9 run] lines misses
    list $misses [string match "*| not finished | not measured |*" [lindex $lines 0]]
} -result {1 1}

test job-lines-failed {a run that failed without rows is a failed run} -body {
    lassign [crossings::job_lines sawladder filter_impulse ss_bcs f3db_mhz {signoff sim x} finished 1 {} "not printed" run] lines misses
    list $misses [string match "*| run failed (exit 1) |*" [lindex $lines 0]]
} -result {1 1}

test earlier-rows {an earlier page keeps its dated rows and drops the unmeasured} -body {
    set earlier [crossings::earlier_rows [file join $cases crossings_page.md]]
    list [lsort [dict keys $earlier]] [llength [dict get $earlier clkgen_edges,ss_bcs]]
} -result {clkgen_edges,ss_bcs 2}

file delete -force $scratch
cleanupTests
