# Model against transistors
# At each corner the op-amps are characterised in their networks, the model runs the impulse
# with those parameters, and the whole filter runs the same impulse on transistors. Both
# responses are measured by the same procedure. At tt the filter's full-scale tone runs on
# transistors beside it, for the model's distortion.

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

# Whole-filter deck
# Puts the sign-off header and netlist under the deck's title, and the root for $ROOT. The
# sequencer's kit cells come from the kit's own SPICE, which sign-off adds only to its decks.
# A deck cut at a label line keeps what comes before it and closes the control block there.
proc whole_deck {setup name source {cut ""}} {
    global env
    set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $kit_cells]} {
        error "the kit's cell SPICE $kit_cells is missing"
    }
    set channel [open [file join $characterise::root benches $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join [dict get $setup folder] $name.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [dict get $setup header]"
    puts $channel ".include [dict get $setup netlist]"
    puts $channel ".include $kit_cells"
    set body [lrange $lines 1 end]
    if {$cut ne ""} {
        set index [lsearch -exact $body $cut]
        if {$index < 0} {
            error "$source has no line '$cut'"
        }
        set body [concat [lrange $body 0 [expr {$index - 1}]] {.endc .end}]
    }
    puts $channel [string map [list {$ROOT} $characterise::root] [join $body \n]]
    close $channel
}

# Read figures that a measurement script prints
proc measured {script arguments folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $characterise::root measure $script] {*}$arguments 2>@1]
    characterise::figures $script $output
}

if {[catch {
    set setup [characterise::environment model_match]
    set folder [dict get $setup folder]
    set typical [expr {[dict get $setup corner] eq "tt"}]

    # Start the transistor runs
    puts "model_match: whole filter on transistors at [dict get $setup corner]"
    whole_deck $setup impulse filter_impulse.sp
    set impulse_run [characterise::start_deck $folder impulse]
    if {$typical} {
        # Run the full-scale tone alone, without filter_thd's small tone
        whole_deck $setup tone filter_thd.sp "* Small tone, a tenth of full scale"
        set tone_run [characterise::start_deck $folder tone]
    }

    # Characterise and run the model meanwhile
    set opamps [characterise::opamps $setup]
    characterise::report $opamps
    set parameter_file [file join $folder parameters.txt]
    parameters::write $parameter_file [characterise::parameter_set $opamps {} 1] benches/model_match.tcl
    set model [characterise::model impulse $parameter_file [file join $folder model]]
    set model_f3db [dict get $model f3db_hz]
    if {$typical} {
        set model_tone [characterise::model tone $parameter_file [file join $folder model]]
    }

    # Measure the transistors
    characterise::finish_deck $impulse_run $folder impulse
    puts "model_match: impulse run done"
    set transistor [measured impulse.tcl {impulse.txt 1000.0e-9 12.5e-9 192 4} $folder]
    set transistor_f3db [expr {[dict get $transistor f3db_mhz]*1e6}]
    puts [format "model_f3db_mhz = %.4f" [expr {$model_f3db/1e6}]]
    puts [format "transistor_f3db_mhz = %.4f" [expr {$transistor_f3db/1e6}]]
    puts [format "f3db_error_pct = %.4f" [expr {100.0*($model_f3db/$transistor_f3db - 1.0)}]]
    if {$typical} {
        characterise::finish_deck $tone_run $folder tone
        puts "model_match: tone run done"
        set transistor_tone [measured distortion.tcl {tone.txt 2600.0e-9 12.5e-9 96 4} $folder]
        set model_thd [dict get $model_tone thd_dbc]
        set transistor_thd [dict get $transistor_tone thd_dbc]
        puts [format "model_thd_dbc = %.2f" $model_thd]
        puts [format "transistor_thd_dbc = %.2f" $transistor_thd]
        puts [format "thd_error_db = %.2f" [expr {$model_thd - $transistor_thd}]]
    }
} message]} {
    puts stderr "model_match: $message"
    exit 1
}
