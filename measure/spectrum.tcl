# Sampled spectrum measurements

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# Read waveform
# A wrdata file holds pairs of columns (time value). Every line must parse, so a cut
# or garbled file stops the measurement instead of shortening the record.
proc spectrum::read_wave {path} {
    if {![file readable $path]} {
        error "waveform $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]]} {
            error "waveform $path line $line_number does not parse: $line"
        }
        set time [lindex $words 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "waveform $path line $line_number goes back in time"
        }
        lappend times $time
        lappend values [lindex $words 1]
    }
    if {[llength $times] < 2} {
        error "waveform $path holds fewer than two points"
    }
    return [list $times $values]
}

# Put a relative waveform name in the run's own folder
proc spectrum::run_path {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $name] eq "relative"} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return $name
}

# Read post arguments
# Check the count and put a relative waveform name in the run's own folder.
proc spectrum::post_arguments {arguments usage} {
    if {[llength $arguments] != [llength $usage]} {
        puts stderr "usage: [file tail $::argv0] [string toupper [join $usage]]"
        exit 2
    }
    lset arguments 0 [run_path [lindex $arguments 0]]
    return $arguments
}

# Sample waveform
# Interpolate linearly at start + n * period for n = 0 .. count-1.
proc spectrum::sample {wave start period count} {
    lassign $wave times values
    if {$start < [lindex $times 0] || $start + ($count - 1) * $period > [lindex $times end]} {
        error "sample window $start + $count x $period lies outside the waveform"
    }
    set samples {}
    set index 0
    for {set n 0} {$n < $count} {incr n} {
        lassign [interpolate $times $values $index [expr {$start + $n * $period}]] index value
        lappend samples $value
    }
    return $samples
}

# Interpolate at one time
# Moves index on to the interval that holds time and returns that index and the value there,
# so that rising times cost one pass over the waveform.
proc spectrum::interpolate {times values index time} {
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return [list $index $v1]
    }
    list $index [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# DFT at one frequency
# Return the real and imaginary parts of sum x[n] exp(-j 2 pi f n / fs).
proc spectrum::dft {samples frequency rate} {
    variable pi
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * $pi * $frequency / $rate}]
    set n 0
    foreach value $samples {
        set real [expr {$real + $value * cos($step * $n)}]
        set imaginary [expr {$imaginary - $value * sin($step * $n)}]
        incr n
    }
    return [list $real $imaginary]
}

proc spectrum::magnitude {samples frequency rate} {
    lassign [dft $samples $frequency $rate] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Gain relative to DC
proc spectrum::relative_db {samples frequency rate} {
    set dc [magnitude $samples 0.0 $rate]
    if {$dc <= 0.0} {
        error "the impulse response has no DC gain"
    }
    set gain [magnitude $samples $frequency $rate]
    if {$gain <= 0.0} {
        return -400.0
    }
    return [expr {20.0 * log10($gain / $dc)}]
}

# Lowpass figures
# fc is the specified corner. The -3 dB point is the first crossing of -3.0103 dB
# found on a 10 kHz grid and refined by bisection.
proc spectrum::lowpass_figures {samples rate corner} {
    set level [expr {-10.0 * log10(2.0)}]
    set step 10e3
    set crossing ""
    for {set frequency $step} {$frequency < $rate / 2.0} {set frequency [expr {$frequency + $step}]} {
        if {[relative_db $samples $frequency $rate] < $level} {
            set crossing $frequency
            break
        }
    }
    if {$crossing eq ""} {
        error "the response never falls 3 dB below its DC gain"
    }
    set low [expr {$crossing - $step}]
    set high $crossing
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[relative_db $samples $middle $rate] < $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set f3db [expr {0.5 * ($low + $high)}]

    # Passband ripple from DC to 0.9 fc
    set highest -1e9
    set lowest 1e9
    set edge [expr {0.9 * $corner}]
    for {set k 0} {$k <= 900} {incr k} {
        set gain [relative_db $samples [expr {$edge * $k / 900.0}] $rate]
        set highest [expr {max($highest, $gain)}]
        set lowest [expr {min($lowest, $gain)}]
    }
    return [dict create \
        f3db_mhz [expr {$f3db / 1e6}] \
        atten_1p25fc_db [expr {-[relative_db $samples [expr {1.25 * $corner}] $rate]}] \
        atten_1p3fc_db [expr {-[relative_db $samples [expr {1.3 * $corner}] $rate]}] \
        ripple_db [expr {$highest - $lowest}] \
        stopband_floor_db [stopband_floor_db $samples $rate [expr {1.25 * $corner}] [expr {$rate / 2.0}]]]
}

# Stopband floor
# Return the least attenuation, in positive dB below the DC gain, from low to high on a 10 kHz
# grid that includes both ends. A notch on one frequency can't hide a shallow floor beside it.
proc spectrum::stopband_floor_db {samples rate low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "the stopband $low to $high Hz is empty"
    }
    if {$high > $rate / 2.0} {
        error "the stopband reaches $high Hz, above half the rate"
    }
    set step 10e3
    set count [expr {int(ceil(($high - $low) / $step))}]
    set highest -1e9
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {min($low + $k * $step, $high)}]
        set highest [expr {max($highest, [relative_db $samples $frequency $rate])}]
    }
    return [expr {-$highest}]
}

# Stopband notches
# Return the `count` most prominent local minima of the gain from low to high, found on a
# 10 kHz grid and refined by golden-section search, as {frequency attenuation} pairs in
# frequency order. Attenuation is in positive dB below the DC gain. A minimum's prominence is
# how far it lies below the lower of the highest gains on either side before a deeper minimum,
# so a shallow wiggle on a flat stopband is passed over for a filled notch.
proc spectrum::notches {samples rate low high {count 2}} {
    set step 10e3
    set frequencies {}
    set gains {}
    for {set frequency $low} {$frequency <= $high} {set frequency [expr {$frequency + $step}]} {
        lappend frequencies $frequency
        lappend gains [relative_db $samples $frequency $rate]
    }

    # Find the grid's local minima and their prominence
    set last [expr {[llength $gains] - 1}]
    set minima {}
    for {set k 1} {$k < $last} {incr k} {
        set gain [lindex $gains $k]
        if {!($gain < [lindex $gains [expr {$k - 1}]] && $gain <= [lindex $gains [expr {$k + 1}]])} {
            continue
        }
        set sides {}
        foreach direction {-1 1} {
            set highest $gain
            for {set j [expr {$k + $direction}]} {$j >= 0 && $j <= $last} {incr j $direction} {
                set other [lindex $gains $j]
                if {$other < $gain} break
                set highest [expr {max($highest, $other)}]
            }
            lappend sides $highest
        }
        lappend minima [list $k [expr {min([lindex $sides 0], [lindex $sides 1]) - $gain}]]
    }
    if {[llength $minima] < $count} {
        error "the band from $low to $high Hz holds [llength $minima] notches, not $count"
    }

    # Refine the most prominent ones
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set found {}
    foreach minimum [lrange [lsort -real -decreasing -index 1 $minima] 0 [expr {$count - 1}]] {
        set k [lindex $minimum 0]
        set left [lindex $frequencies [expr {$k - 1}]]
        set right [lindex $frequencies [expr {$k + 1}]]
        for {set i 0} {$i < 40} {incr i} {
            set inner_left [expr {$right - $golden * ($right - $left)}]
            set inner_right [expr {$left + $golden * ($right - $left)}]
            if {[relative_db $samples $inner_left $rate] < [relative_db $samples $inner_right $rate]} {
                set right $inner_right
            } else {
                set left $inner_left
            }
        }
        set frequency [expr {0.5 * ($left + $right)}]
        lappend found [list $frequency [expr {-[relative_db $samples $frequency $rate]}]]
    }
    lsort -real -index 0 $found
}

# Harmonic distortion
# The record must hold a whole number of cycles, so that the tone sits in bin `bin`.
# Harmonics 2 to 9 are summed where they fall below the Nyquist bin.
proc spectrum::thd_db {samples bin} {
    set count [llength $samples]
    if {$bin < 1 || 2 * $bin >= $count} {
        error "tone bin $bin does not fit a record of $count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach value $samples {
        lappend centred [expr {$value - $mean}]
    }
    set fundamental [magnitude $centred $bin $count]
    if {$fundamental <= 0.0} {
        error "the record holds no tone at bin $bin"
    }
    set power 0.0
    set used 0
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set place [expr {($harmonic * $bin) % $count}]
        if {$place > $count / 2} {
            set place [expr {$count - $place}]
        }
        if {$place == 0 || $place == $bin} continue
        set power [expr {$power + [magnitude $centred $place $count] ** 2}]
        incr used
    }
    if {$used == 0} {
        error "no harmonic of bin $bin is distinct in a record of $count samples"
    }
    if {$power <= 0.0} {
        return -400.0
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Double-sampling image
# Return the line at half the rate less the tone, bin count/2 - bin, in dB against the tone.
proc spectrum::image_db {samples bin} {
    set count [llength $samples]
    if {$count % 2 != 0 || $bin < 1 || 2 * $bin >= $count} {
        error "tone bin $bin has no distinct image in a record of $count samples"
    }
    set fundamental [magnitude $samples $bin $count]
    if {$fundamental <= 0.0} {
        error "the record holds no tone at bin $bin"
    }
    set image [magnitude $samples [expr {$count / 2 - $bin}] $count]
    if {$image <= 0.0} {
        return -400.0
    }
    return [expr {20.0 * log10($image / $fundamental)}]
}

# Tone amplitude
# Return the peak amplitude of the tone in bin `bin`.
proc spectrum::tone_amplitude {samples bin} {
    set count [llength $samples]
    return [expr {2.0 * [magnitude $samples $bin $count] / $count}]
}

# Impulse record
# Sample `count` points from `start`, less the mean of the `before` samples that precede it,
# so that the output's own offset does not land in the DC gain.
proc spectrum::impulse_record {wave start period count before} {
    if {$before < 1} {
        error "the baseline needs at least one sample before the impulse"
    }
    set baseline_start [expr {$start - $before * $period}]
    set baseline [sample $wave $baseline_start $period $before]
    set offset [expr {[tcl::mathop::+ {*}$baseline] / double($before)}]
    set response [sample $wave $start $period $count]
    return [lmap value $response {expr {$value - $offset}}]
}
