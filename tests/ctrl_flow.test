# Sequencer flow reading tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow ctrl_flow.tcl]
set cases [file join $here cases]

# Lay out a run's logs and reports as the flow names them
proc run_folder {name report route finish} {
    global cases
    set folder [makeDirectory ctrl_flow_$name]
    file copy -force [file join $cases $report] [file join $folder 6_report.json]
    file copy -force [file join $cases $route] [file join $folder 5_2_route.json]
    file copy -force [file join $cases $finish] [file join $folder 6_finish.rpt]
    return $folder
}

puts "ctrl_flow: a clean run"
test figures-good {the three figures of a clean run} -body {
    set folder [run_folder good ctrl_flow_report.json ctrl_flow_route.json ctrl_flow_finish.rpt]
    ctrl_flow::figures $folder $folder
} -result {setup_slack_ns 3.97457 hold_slack_ns 0.122193 route_violations 0}

test route-final-count {the final count, not an earlier iteration's} -body {
    ctrl_flow::metric [file join $cases ctrl_flow_route_dirty.json] detailedroute__route__drc_errors entier
} -result 7

puts "ctrl_flow: failing slack keeps its sign"
test figures-negative {a negative setup and hold slack read with the sign} -body {
    set folder [run_folder negative ctrl_flow_negative.json ctrl_flow_route_dirty.json ctrl_flow_finish.rpt]
    ctrl_flow::figures $folder $folder
} -result {setup_slack_ns -0.412 hold_slack_ns -0.031 route_violations 7}

puts "ctrl_flow: missing and garbled inputs"
test figures-missing-hold {a report without hold slack fails} -body {
    set folder [run_folder missing ctrl_flow_missing.json ctrl_flow_route.json ctrl_flow_finish.rpt]
    ctrl_flow::figures $folder $folder
} -returnCodes error -match glob -result {*has no finish__timing__hold__ws}

test figures-garbled {a cut-off report fails} -body {
    set folder [run_folder garbled ctrl_flow_garbled.json ctrl_flow_route.json ctrl_flow_finish.rpt]
    ctrl_flow::figures $folder $folder
} -returnCodes error -match glob -result {*is not a JSON object}

test metric-text {a slack written as text fails} -body {
    ctrl_flow::metric [file join $cases ctrl_flow_text.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*'N/A', not a number*}

test metric-unconstrained {the timer's 1e30 for no path fails} -body {
    ctrl_flow::metric [file join $cases ctrl_flow_text.json] finish__timing__hold__ws
} -returnCodes error -match glob -result {*which no timed path gives}

test route-fraction {a count that is not whole fails} -body {
    ctrl_flow::metric [file join $cases ctrl_flow_route_fraction.json] detailedroute__route__drc_errors entier
} -returnCodes error -match glob -result {*not a number of kind entier}

test metric-no-file {a run without metrics fails} -body {
    ctrl_flow::metric [file join $cases ctrl_flow_absent.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*no metrics file*}

test figures-one-corner {a final report with the slow corner alone fails} -body {
    set folder [run_folder slow ctrl_flow_report.json ctrl_flow_route.json ctrl_flow_finish_slow.rpt]
    ctrl_flow::figures $folder $folder
} -returnCodes error -match glob -result {*no path at corner fast}

cleanupTests
