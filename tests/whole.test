# Whole-filter procedure tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches whole.tcl]
set cases [file join $here cases]
set folder [makeDirectory whole_cases]

# Name the co-simulation's needs
testConstraint program [expr {[file readable [file join $root build netlist ctrl.vvp]] && [auto_execok ngspice] ne ""}]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Run a procedure with another project root
proc with_root {path script} {
    set saved $characterise::root
    set characterise::root $path
    try {
        uplevel 1 $script
    } finally {
        set characterise::root $saved
    }
}

# Make a project root whose sequencer is a stand-in
proc standin_root {name standin} {
    set path [file join $::folder $name]
    file mkdir [file join $path benches] [file join $path build netlist] [file join $path run]
    file copy -force [file join $::root benches ctrl_power.sp] [file join $path benches]
    file copy -force [file join $::cases $standin] [file join $path build netlist ctrl.spice]
    return $path
}

proc standin_setup {path} {
    dict create header [file join $::cases ctrl_power_header.spice] \
        netlist [file join $::cases ctrl_power_netlist.spice] \
        folder [file join $path run] corner tt
}

puts "whole: the root in a deck"
test rooted-view {a file that names the root goes in with its program copied and named bare} -body {
    set run [makeDirectory whole_view_run]
    set deck [with_root [file join $cases rooted] {
        whole::rooted [split [read_case rooted/benches/deck.sp] \n] $run
    }]
    list [string match {*sim_args=\["logic.vvp"\]*} $deck] \
        [regexp -line {^\.include.*view\.spice} $deck] [string match {*$ROOT*} $deck] \
        [file exists [file join $run logic.vvp]]
} -result {1 0 0 1}

test rooted-capitals {a root with capitals leaves no capitals in the program's name} -body {
    set capitals [file join $folder Root_With_Capitals]
    file delete -force $capitals
    file copy [file join $cases rooted] $capitals
    set run [makeDirectory whole_capitals_run]
    set deck [with_root $capitals {
        whole::rooted [split [read_case rooted/benches/deck.sp] \n] $run
    }]
    regexp -line {^.*sim_args.*$} $deck line
    list [string equal $line [string tolower $line]] [string match "*.include $capitals/spice/plain.spice*" $deck]
} -result {1 1}

test rooted-plain {a file that names no root stays an include with the root put in} -body {
    set run [makeDirectory whole_plain_run]
    set deck [with_root [file join $cases rooted] {
        whole::rooted [split [read_case rooted/benches/deck.sp] \n] $run
    }]
    set path [file join $cases rooted]
    list [string match "*.include $path/benches/fixture.spice*" $deck] \
        [string match "*.include $path/spice/plain.spice*" $deck] \
        [string match {*vdd vdd 0 1.2*} $deck]
} -result {1 1 0}

test rooted-missing {a deck that includes a missing file fails} -body {
    with_root [file join $cases rooted] {
        whole::rooted [split [read_case rooted/benches/missing.sp] \n] [makeDirectory whole_missing_run]
    }
} -returnCodes error -match glob -result {*includes benches/absent.spice, which is missing}

test rooted-program {a file that names a missing program fails} -body {
    with_root [file join $cases rooted] {
        whole::rooted [split [read_case rooted/benches/program.sp] \n] [makeDirectory whole_program_run]
    }
} -returnCodes error -match glob -result {*benches/absent_program.spice names */spice/absent.vvp, which is missing}

test rooted-program-capitals {a program whose own name has capitals fails} -body {
    set capitals [file join $folder root_program_capitals]
    file delete -force $capitals
    file copy [file join $cases rooted] $capitals
    file rename [file join $capitals spice logic.vvp] [file join $capitals spice Logic.vvp]
    set channel [open [file join $capitals benches view.spice] w]
    puts $channel {.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/spice/Logic.vvp"]}
    close $channel
    with_root $capitals {
        whole::rooted [split [read_case rooted/benches/deck.sp] \n] [makeDirectory whole_capital_program_run]
    }
} -returnCodes error -match glob -result {*names Logic.vvp, which ngspice would lowercase}

puts "whole: the sequencer's co-simulated view"
# Run the view alone from a folder with capitals
# The deck drives the view with the fixture's clock, rst_n and en, and needs the Icarus program
# that make builds.
test cosim-ready {the co-simulated gates raise bias_en and then ready after 32 clocks} -constraints {
    program
} -body {
    set run [file join $folder Cosim_Run]
    file mkdir $run
    set channel [open [file join $run cosim.sp] w]
    puts $channel "co-simulated sequencer alone"
    puts $channel [whole::rooted [list \
        {.include $ROOT/benches/ctrl_cosim.spice} \
        {.param vdd=1.2} \
        {vdd vdd 0 1.2} \
        {vss vss 0 0} \
        {vclk clk 0 pulse(0 1.2 0 0.2n 0.2n 12.3n 25n)} \
        {vreset rst_n 0 pwl(0 0 20n 0 20.2n 1.2)} \
        {venable en 0 pwl(0 0 30n 0 30.2n 1.2)} \
        {xctrl clk en rst_n bias_en rst ready vdd vss ctrl} \
        {rready ready 0 1meg} \
        {.control} \
        {set xtrtol=7} \
        {tran 100p 1u 0 100p} \
        {meas tran ready_time when v(ready)=0.6 rise=1 td=50n} \
        {meas tran bias_time when v(bias_en)=0.6 rise=1 td=30n} \
        {let ready_us = ready_time * 1e6} \
        {let bias_en_us = bias_time * 1e6} \
        {print ready_us bias_en_us} \
        {.endc} \
        {.end}] $run]
    close $channel
    set log [exec sh -c "cd [list $run] && ngspice -b cosim.sp 2>&1"]
    set figures [whole::printed $log {ready_us bias_en_us}]
    list [expr {abs([dict get $figures ready_us] - 0.9003) < 0.001}] \
        [expr {abs([dict get $figures bias_en_us] - 0.1003) < 0.001}]
} -result {1 1}

puts "whole: trtol in a co-simulated run"
test trtol-kept {a run that kept trtol gives its figures} -body {
    whole::printed [read_case cosim_trtol_kept.log] {ready_us}
} -result {ready_us 9.0030600000e-01}

test trtol-cut {a run whose trtol ngspice cut fails} -body {
    whole::printed [read_case cosim_trtol_cut.log] {ready_us}
} -returnCodes error -match glob -result {*Reducing trtol to 1*set xtrtol=7*}

test cosim-unloaded {a run whose co-simulated logic did not load fails} -body {
    whole::printed [read_case cosim_unloaded.log] {ready_us}
} -returnCodes error -match glob -result {*mismatched XSPICE/co-simulator input counts: 3/0.*did not run}

puts "whole: reading the sequencer's power"
test power-known {a run read as printed} -body {
    set figures [whole::sequencer_figures [read_case ctrl_power_known.log]]
    list [dict get $figures ready_us] [dict get $figures sequencer_power_mw]
} -result {9.0030990000e-01 7.1958588000e-03}

test power-late {ready after the window opens fails} -body {
    whole::sequencer_figures [read_case ctrl_power_late.log]
} -returnCodes error -match glob -result {*ready at 1.05*after its power window*}

test power-bias-after {bias_en after ready fails} -body {
    whole::sequencer_figures [read_case ctrl_power_bias_after.log]
} -returnCodes error -match glob -result {*bias_en at 9.5*not before ready*}

test power-negative {power given back fails} -body {
    whole::sequencer_figures [read_case ctrl_power_negative.log]
} -returnCodes error -match glob -result {*drew -7.19*mW after ready}

test power-missing {a run that printed no power fails} -body {
    whole::sequencer_figures [read_case ctrl_power_missing.log]
} -returnCodes error -match glob -result {*printed no sequencer_power_mw}

test power-garbled {a power that is no number fails} -body {
    whole::sequencer_figures [read_case ctrl_power_garbled.log]
} -returnCodes error -match glob -result {*sequencer_power_mw = 7.19e-03x}

puts "whole: the sequencer's power deck on stand-ins"
test power-deck-known {a stand-in of 1 mA after 0.95 us draws 1.2 mW at 1.2 V} -body {
    set path [standin_root known ctrl_power_standin.spice]
    set figures [with_root $path {whole::sequencer_power [standin_setup $path]}]
    set power [dict get $figures sequencer_power_mw]
    puts [format "whole: stand-in draws %.5f mW, ready at %.4f us" $power [dict get $figures ready_us]]
    list [expr {abs($power - 1.2) < 0.006}] [expr {abs([dict get $figures ready_us] - 0.9001) < 0.001}]
} -result {1 1}

test power-deck-late {a stand-in ready at 1.1 us fails} -body {
    set path [standin_root late ctrl_power_late.spice]
    with_root $path {whole::sequencer_power [standin_setup $path]}
} -returnCodes error -match glob -result {*ready at 1.1*after its power window*}

test power-deck-never {a stand-in that is never ready fails} -body {
    set path [standin_root never ctrl_power_never.spice]
    with_root $path {whole::sequencer_power [standin_setup $path]}
} -returnCodes error -match glob -result {ngspice printed an error on ctrl_power*}

test power-deck-missing {a root without the sequencer's netlist fails} -body {
    set path [standin_root missing ctrl_power_standin.spice]
    file delete [file join $path build netlist ctrl.spice]
    with_root $path {whole::sequencer_power [standin_setup $path]}
} -returnCodes error -match glob -result {*build/netlist/ctrl.spice, which is missing}

cleanupTests
