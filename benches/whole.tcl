# Whole-filter runs
# filter_impulse and filter_thd source this file to run their plain decks through the sign-off
# header and netlist, beside the model's characterisation in the same command.

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval whole {}

# Write a whole-filter deck
# Puts the sign-off header and netlist under the deck's title, and the root for $ROOT. The
# sequencer's kit cells come from the kit's own SPICE, which sign-off adds only to its decks.
proc whole::deck {setup name source} {
    global env
    set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $kit_cells]} {
        error "the kit's cell SPICE $kit_cells is missing"
    }
    set channel [open [file join $characterise::root benches $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [characterise::open_deck $setup $name [lindex $lines 0]]
    puts $channel ".include $kit_cells"
    puts $channel [string map [list {$ROOT} $characterise::root] [join [lrange $lines 1 end] \n]]
    close $channel
}

# Characterise the blocks and run the model
# Runs the op-amps in their networks, the clock's windows, the switch and the ADC's sampler at
# the bench's corner, writes the parameter file and runs the model in the given mode, with the
# impulse's input arrival if one is given.
proc whole::model {setup mode source {arrival {}}} {
    set folder [dict get $setup folder]
    set opamps [characterise::opamps $setup]
    characterise::report $opamps
    set phases [characterise::phases $setup]
    set parameter_file [file join $folder parameters.txt]
    parameters::write $parameter_file [characterise::parameter_set $opamps {} 1 $phases] $source
    characterise::model $mode $parameter_file [file join $folder model] $arrival
}

# Read the figures a deck prints
# ngspice prints each vector of a print line as "name = value". The names asked for must all
# be there.
proc whole::printed {log names} {
    set figures [characterise::figures "the deck" [regsub -all {\t} $log " "]]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the deck printed no $name"
        }
    }
    dict filter $figures script {key value} {expr {$key in $names}}
}

# Read figures that a measurement script prints
proc whole::measured {script arguments folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $characterise::root measure $script] {*}$arguments 2>@1]
    characterise::figures $script $output
}

# Print figures in the bench's own format
proc whole::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
