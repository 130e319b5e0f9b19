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
    puts $channel [whole::rooted [lrange $lines 1 end] [dict get $setup folder]]
    close $channel
}

# Put the root in a deck's lines
# ngspice maps no root in an included file, so a bench file that names $ROOT, such as the
# sequencer's co-simulated view with its Icarus program, goes into the deck in place of its
# .include line. Any other included file stays an include. Each file that such a bench file
# names is copied into the run folder and named there by its bare name, since ngspice
# lowercases the deck's text, quoted strings too, and a root with capitals would then name no
# file. ngspice runs in the run folder.
proc whole::rooted {lines folder} {
    set root $characterise::root
    set rooted {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set file [file join $root $path]
            if {![file readable $file]} {
                error "the deck includes $path, which is missing"
            }
            set channel [open $file r]
            set text [read $channel]
            close $channel
            if {[string first {$ROOT} $text] >= 0} {
                set names {}
                foreach named [lsort -unique [regexp -all -inline {\$ROOT/[^\s\"\]]+} $text]] {
                    # Fail a missing file now, since d_cosim runs on without its program
                    set target [string map [list {$ROOT} $root] $named]
                    if {![file readable $target]} {
                        error "$path names $target, which is missing"
                    }
                    set name [file tail $target]
                    if {$name ne [string tolower $name]} {
                        error "$path names $name, which ngspice would lowercase"
                    }
                    if {$name in $names} {
                        error "$path names two files called $name"
                    }
                    lappend names $name
                    file copy -force $target [file join $folder $name]
                    set text [string map [list $named $name] $text]
                }
                lappend rooted "* $path, with its files copied into the run folder"
                lappend rooted [string trimright [string map [list {$ROOT} $root] $text] \n]
                continue
            }
        }
        lappend rooted [string map [list {$ROOT} $root] $line]
    }
    join $rooted \n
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
    # Fail a run whose trtol ngspice cut for its XSPICE devices
    # The cut changes the time grid of the whole circuit, so its figures are not the bench's.
    if {[regexp -line {^Reducing trtol.*$} $log line]} {
        error "the deck printed \"$line\", so it needs set xtrtol=7 before its tran line"
    }
    # Fail a run whose co-simulated logic did not load
    # d_cosim runs on with no logic behind it, so its outputs stay low.
    if {[regexp -line {^.*mismatched XSPICE/co-simulator.*$} $log line]} {
        error "the deck printed \"[string trim $line]\", so its co-simulated logic did not run"
    }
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

# Sequencer's power after ready
# Runs the sequencer's kit cells alone at the bench's corner, through reset and past ready, and
# returns its figures with the supply power after ready in mW. A whole-filter bench that
# co-simulates the sequencer adds this power back into its own power row.
proc whole::sequencer_power {setup} {
    set folder [dict get $setup folder]
    puts "whole: sequencer's kit cells alone at [dict get $setup corner]"
    whole::deck $setup ctrl_power ctrl_power.sp
    whole::sequencer_figures [characterise::run_deck $folder ctrl_power]
}

# Read the sequencer's power run
# The deck averages the power from 1 us, so ready must have risen before then, after bias_en.
# A sequencer that draws no power, or gives some back, fails.
proc whole::sequencer_figures {log} {
    set figures [whole::printed $log {ready_us bias_en_us sequencer_power_mw}]
    set ready [dict get $figures ready_us]
    set bias [dict get $figures bias_en_us]
    set power [dict get $figures sequencer_power_mw]
    if {$ready >= 1.0} {
        error "the sequencer was ready at $ready us, after its power window opened at 1 us"
    }
    if {$bias >= $ready} {
        error "the sequencer raised bias_en at $bias us, not before ready at $ready us"
    }
    if {$power <= 0.0} {
        error "the sequencer drew $power mW after ready"
    }
    return $figures
}
