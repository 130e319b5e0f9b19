# Model corner sweep
# The op-amps, the clock's windows, the switches and the ADC sampler are characterised at the
# run's corner, then the model runs the impulse and a long full-scale tone at fc/3 with its
# static transfer and slew on. The record is 64 periods of the 96-sample tone, 6144 samples,
# which a transistor run can't carry.

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join $characterise::root model model.tcl]

# Lengthen the tone record
set model::tone_periods 64

if {[catch {
    set setup [characterise::environment model_sweep]
    set folder [dict get $setup folder]
    set opamps [characterise::opamps $setup]
    characterise::report $opamps
    set phases [characterise::phases $setup]
    set parameter_file [file join $folder parameters.txt]
    parameters::write $parameter_file [characterise::parameter_set $opamps {} 1 $phases] benches/model_sweep.tcl
    set workdir [file join $folder model]
    file mkdir $workdir

    # Run the impulse
    # Take the input's arrival from filter_impulse's deck, whose figures the impulse stands for.
    puts "model_sweep: impulse"
    set arrival [characterise::impulse_arrival]
    set impulse [dict get [model::impulse $parameter_file $workdir $arrival] figures]
    foreach name {f3db_mhz ripple_db atten_1p25fc_db atten_1p3fc_db stopband_floor_db} {
        puts [format "%s = %.4f" $name [dict get $impulse $name]]
    }

    # Run the long tone
    puts "model_sweep: tone of [expr {$model::tone_periods*$model::tone_length}] samples"
    set tone [dict get [model::tone $parameter_file $workdir] figures]
    puts [format "thd_dbc = %.2f" [dict get $tone thd_dbc]]
    puts [format "tone_vpp = %.4f" [dict get $tone tone_vpp]]
} message]} {
    puts stderr "model_sweep: $message"
    exit 1
}
