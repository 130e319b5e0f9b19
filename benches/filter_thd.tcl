# Whole-filter tone
# Runs the whole filter's full-scale tone and then its small tone on transistors in one run at
# the bench's corner. At tt the model runs the same full-scale tone, with its parameters
# characterised beside the transistor run, for its distortion and its image against the
# transistors'.

source [file join [file dirname [file normalize [info script]]] whole.tcl]

# Floor of the image comparison
# Below -80 dBc neither image matters, so each is read no lower than this.
set image_floor -80.0

if {[catch {
    set setup [characterise::environment filter_thd]
    set folder [dict get $setup folder]
    set typical [expr {[dict get $setup corner] eq "tt"}]

    # Start the transistor run
    puts "filter_thd: whole filter on transistors at [dict get $setup corner]"
    whole::deck $setup tone filter_thd.sp
    set run [characterise::start_deck $folder tone]

    # Characterise and run the model meanwhile
    # The power row holds at tt, so the sequencer's kit cells run alone there too, and their
    # power after ready is added to the filter's.
    if {$typical} {
        set model [whole::model $setup tone benches/filter_thd.tcl]
        set sequencer [whole::sequencer_power $setup]
        whole::report $sequencer
    }

    # Measure the transistors
    set log [characterise::finish_deck $run $folder tone]
    puts "filter_thd: transistor run done"
    set printed [whole::printed $log {ready_us network_delay_ns analog_power_mw output_cm_offset_mv}]
    whole::report $printed
    if {$typical} {
        set power [expr {[dict get $printed analog_power_mw] + [dict get $sequencer sequencer_power_mw]}]
        puts [format "power_mw = %.6g" $power]
    }

    # Read each sample 0.1 ns before its early phase falls
    set delay [expr {[dict get $printed network_delay_ns] * 1e-9}]
    set start [expr {2600.0e-9 + $delay}]
    set small_start [expr {4800.0e-9 + $delay}]
    set transistor [whole::measured distortion.tcl [list tone.txt $start 12.5e-9 96 4 tone.txt 10 $small_start] $folder]
    whole::report $transistor

    # Compare the model
    if {$typical} {
        set model_thd [dict get $model thd_dbc]
        set model_image [expr {20.0*log10(max([dict get $model image_ratio], 1e-20))}]
        set transistor_image [dict get $transistor image_dbc]
        puts [format "model_thd_dbc = %.4f" $model_thd]
        puts [format "thd_error_db = %.4f" [expr {$model_thd - [dict get $transistor thd_dbc]}]]
        puts [format "model_image_dbc = %.4f" $model_image]
        puts [format "image_error_db = %.4f" [expr {max($model_image, $image_floor) - max($transistor_image, $image_floor)}]]
    }
} message]} {
    puts stderr "filter_thd: $message"
    exit 1
}
