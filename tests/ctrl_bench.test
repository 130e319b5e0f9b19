# Sequencer bench tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches ctrl_bench.tcl]
source $script
set cases [file join $here cases]
set folder [makeDirectory ctrl_bench_cases]

proc read_case_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc read_case {name} {
    return [read_case_file [file join $::cases $name]]
}

# Run the bench script on an RTL file in a folder of its own
proc run_bench {name rtl} {
    set run [file join $::folder $name]
    file mkdir $run
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $run
    try {
        return [exec [info nameofexecutable] $::script $rtl 2>@1]
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
}

# Write a copy of the sequencer with one text replaced
proc rtl_copy {name from to} {
    set text [read_case_file [file join $::root rtl ctrl.sv]]
    if {[string first $from $text] < 0} {
        error "rtl/ctrl.sv holds no $from"
    }
    return [makeFile [string map [list $from $to] $text] $name $::folder]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

set ::env(SIGNOFF_DIR) $folder

puts "ctrl_bench: reading the self-checking bench's summary"
test check-passing {a passing run reads no failures} -body {
    ctrl_bench::read_check [read_case ctrl_check_passing.txt]
} -result {failures 0 checks 15163}

test check-failing {a failing run reads its count, mismatch lines aside} -body {
    ctrl_bench::read_check [read_case ctrl_check_failing.txt]
} -result {failures 189 checks 15163}

test check-decimal {a count with a leading zero reads as decimal} -body {
    ctrl_bench::read_check "ctrl_check failures 010 checks 09\n"
} -result {failures 10 checks 9}

test check-missing {a run that stops before its summary fails} -body {
    set text [string map {"ctrl_check failures 0 checks 15163\n" ""} [read_case ctrl_check_passing.txt]]
    ctrl_bench::read_check $text
} -returnCodes error -match glob -result {*no summary line*}

test check-garbled {a count that is no number fails} -body {
    set text [string map {"failures 0 checks" "failures x checks"} [read_case ctrl_check_passing.txt]]
    ctrl_bench::read_check $text
} -returnCodes error -match glob -result {*does not parse*}

test check-short {a summary cut after the failures fails} -body {
    set text [string map {"failures 0 checks 15163" "failures 0"} [read_case ctrl_check_passing.txt]]
    ctrl_bench::read_check $text
} -returnCodes error -match glob -result {*does not parse*}

test check-negative {a negative count fails} -body {
    set text [string map {"failures 0 checks" "failures -3 checks"} [read_case ctrl_check_passing.txt]]
    ctrl_bench::read_check $text
} -returnCodes error -match glob -result {*does not parse*}

test check-twice {two summaries fail} -body {
    set text [read_case ctrl_check_passing.txt]
    ctrl_bench::read_check "$text$text"
} -returnCodes error -match glob -result {*2 summary lines*}

test check-none {a run that made no checks fails} -body {
    ctrl_bench::read_check "ctrl_check failures 0 checks 0\n"
} -returnCodes error -match glob -result {*no checks*}

test check-other {the reset test's summary is no check summary} -body {
    ctrl_bench::read_check [read_case ctrl_reset_known.txt]
} -returnCodes error -match glob -result {*no summary line*}

puts "ctrl_bench: reading the reset test's summary"
test reset-known {a reset that leaves every output known reads 0} -body {
    ctrl_bench::read_reset [read_case ctrl_reset_known.txt]
} -result {unknown_outputs 0 samples 180 start_unknown 3}

test reset-unknown {unknown outputs read their count} -body {
    dict get [ctrl_bench::read_reset [read_case ctrl_reset_unknown.txt]] unknown_outputs
} -result 57

test reset-missing {a run that stops before its summary fails} -body {
    set text [string map {"ctrl_reset unknown_outputs 0 samples 180 start_unknown 3\n" ""} [read_case ctrl_reset_known.txt]]
    ctrl_bench::read_reset $text
} -returnCodes error -match glob -result {*no summary line*}

test reset-garbled {a count that is no number fails} -body {
    set text [string map {"unknown_outputs 0 samples" "unknown_outputs x samples"} [read_case ctrl_reset_known.txt]]
    ctrl_bench::read_reset $text
} -returnCodes error -match glob -result {*does not parse*}

test reset-known-start {a test whose outputs were known before reset fails} -body {
    set text [string map {"start_unknown 3" "start_unknown 0"} [read_case ctrl_reset_known.txt]]
    ctrl_bench::read_reset $text
} -returnCodes error -match glob -result {*did not start from unknown*}

test reset-no-samples {a test that took no samples fails} -body {
    set text [string map {"samples 180" "samples 0"} [read_case ctrl_reset_known.txt]]
    ctrl_bench::read_reset $text
} -returnCodes error -match glob -result {*no samples*}

puts "ctrl_bench: running the bench script under Icarus"
test script-sequencer {the sequencer passes both benches} -body {
    set output [run_bench sequencer [file join $root rtl ctrl.sv]]
    list [figure $output failures] [figure $output unknown_outputs]
} -result {0 0}

test script-long-count {a count of 33 periods reads failures} -body {
    set rtl [rtl_copy ctrl_long.sv "RESET_CYCLES = 32" "RESET_CYCLES = 33"]
    set output [run_bench long_count $rtl]
    list [expr {[figure $output failures] > 0}] [figure $output unknown_outputs]
} -result {1 0}

test script-no-reset {a sequencer that en alone clears reads unknown outputs} -body {
    set rtl [rtl_copy ctrl_no_reset.sv "assign clear_n = en & system_n;" "assign clear_n = en;"]
    set output [run_bench no_reset $rtl]
    expr {[figure $output unknown_outputs] > 0}
} -result 1

test script-no-dir {the script without SIGNOFF_DIR exits with 2} -body {
    set saved $::env(SIGNOFF_DIR)
    unset ::env(SIGNOFF_DIR)
    try {
        catch {exec [info nameofexecutable] $script 2>@1} output options
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
    list [lindex [dict get $options -errorcode] 2] $output
} -match glob -result {2 *SIGNOFF_DIR is not set*}

test script-no-tool {a path without Icarus fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path $folder]
    try {
        run_bench no_tool [file join $root rtl ctrl.sv]
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -match glob -result {*iverilog is not on the path*}

test script-compile-error {RTL that does not compile fails with no figures} -body {
    set rtl [rtl_copy ctrl_broken.sv "assign rst = !ready;" "assign rst = !ready"]
    catch {run_bench broken $rtl} output
    list [string match {*iverilog failed*} $output] [regexp {failures = } $output]
} -result {1 0}

test script-missing-rtl {a missing RTL file fails} -body {
    run_bench missing [file join $folder none.sv]
} -returnCodes error -match glob -result {*missing RTL*}

cleanupTests
