# Whole-filter multisine
# Runs the whole filter on transistors at the bench's corner with a continuous-time multisine at
# its input, as the VGA drives it, and reads the passband from the samples that the ADC's
# samplers hold. No model runs beside it.

source [file join [file dirname [file normalize [info script]]] whole.tcl]

# Record of the ADC's samples
# One period of the multisine, 160 samples at 80 MS/s from 2.0 us, with 28 tones on a 500 kHz
# grid. The filter must have left reset at least five of its slowest pole's 0.2 us time
# constants before the record starts.
set record_start 2.0e-6
set record_count 160
set sample_period 12.5e-9
set tone_spacing 500e3
set tone_count 28
set settling 1.0e-6

if {[catch {
    set setup [characterise::environment filter_multitone]
    set folder [dict get $setup folder]

    # Run the transistors
    puts "filter_multitone: whole filter on transistors at [dict get $setup corner]"
    whole::deck $setup multitone filter_multitone.sp
    set log [characterise::run_deck $folder multitone]
    puts "filter_multitone: transistor run done"
    set printed [whole::printed $log {ready_us supply_voltage output_cm_offset_mv vcm_shift_mv vcm_ripple_mv}]
    whole::report [dict remove $printed supply_voltage]

    # Check that the filter settled before the record
    set ready [expr {[dict get $printed ready_us] * 1e-6}]
    if {$ready > $record_start - $settling} {
        error [format "ready rose at %.4g us, less than %.4g us before the record at %.4g us" \
            [expr {$ready * 1e6}] [expr {$settling * 1e6}] [expr {$record_start * 1e6}]]
    }

    # Measure the samples
    set arguments [list s1.txt sample1.txt s2.txt sample2.txt [dict get $printed supply_voltage] \
        $record_start $record_count $sample_period $tone_spacing $tone_count]
    whole::report [whole::measured multitone.tcl $arguments $folder]
} message]} {
    puts stderr "filter_multitone: $message"
    exit 1
}
