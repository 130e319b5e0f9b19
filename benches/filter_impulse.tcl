# Whole-filter impulse
# Runs the whole filter's impulse on transistors at the bench's corner and, beside it, the
# op-amps in their networks, the clock's windows and the switches and samplers, which set the
# model's parameters. Both impulse responses are measured by the same procedure.

source [file join [file dirname [file normalize [info script]]] whole.tcl]

if {[catch {
    set setup [characterise::environment filter_impulse]
    set folder [dict get $setup folder]

    # Start the transistor run
    puts "filter_impulse: whole filter on transistors at [dict get $setup corner]"
    whole::deck $setup impulse filter_impulse.sp
    set run [characterise::start_deck $folder impulse]

    # Characterise and run the model meanwhile
    # Give the model the input's arrival within the window, which the deck's edge sets.
    set edge $characterise::impulse_edge
    set arrival [characterise::impulse_arrival]
    puts [format "input_arrival_ns = %.4f" [expr {$arrival * 1e9}]]
    set model [whole::model $setup impulse benches/filter_impulse.tcl $arrival]
    set model_f3db [dict get $model f3db_hz]

    # Measure the transistors
    set log [characterise::finish_deck $run $folder impulse]
    puts "filter_impulse: transistor run done"
    set printed [whole::printed $log {ready_us network_delay_ns output_cm_offset_mv vcm_shift_mv vcm_ripple_mv}]
    whole::report $printed

    # Read each sample 0.1 ns before its early phase falls
    set edge [expr {$edge + [dict get $printed network_delay_ns] * 1e-9}]
    set transistor [whole::measured impulse.tcl [list impulse.txt $edge 12.5e-9 192 4 2] $folder]
    whole::report $transistor
    set transistor_f3db [expr {[dict get $transistor f3db_mhz]*1e6}]
    puts [format "model_f3db_mhz = %.6g" [expr {$model_f3db/1e6}]]
    puts [format "f3db_error_pct = %.4f" [expr {100.0*($model_f3db/$transistor_f3db - 1.0)}]]
} message]} {
    puts stderr "filter_impulse: $message"
    exit 1
}
