# Multisine response figures

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval multitone {
    # Level of a gain's -3 dB point
    variable half_power [expr {-10.0 * log10(2.0)}]
}

# Falling edges of a sampling phase
# Returns every time, interpolated, at which the wave falls through level.
proc multitone::falls {wave level} {
    lassign $wave times values
    set falls {}
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        if {$last_value ne "" && $last_value >= $level && $value < $level} {
            lappend falls [expr {$last_time + ($time - $last_time) * ($last_value - $level) / ($last_value - $value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $falls
}

# Read a sampler at instants in time order
proc multitone::held {wave instants} {
    lassign $wave times values
    set index 0
    set held {}
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "the sampler's waveform holds no value at $instant s"
        }
        lassign [spectrum::interpolate $times $values $index $instant] index value
        lappend held $value
    }
    return $held
}

# Record of the ADC's samples
# Reads each phase's sampler where its clock falls through level, from start on, and
# interleaves both phases into count samples. Consecutive samples must come from alternate
# phases, each within a tenth of a period of one period after the last.
proc multitone::record {clock1 held1 clock2 held2 level start count period} {
    set samples {}
    foreach phase {1 2} clock [list $clock1 $clock2] held [list $held1 $held2] {
        set instants {}
        foreach time [falls $clock $level] {
            if {$time >= $start} {
                lappend instants $time
            }
        }
        foreach instant $instants value [held $held $instants] {
            lappend samples [list $instant $phase $value]
        }
    }
    if {[llength $samples] < $count} {
        error "the phases fall [llength $samples] times through $level V from $start s, not $count"
    }
    set samples [lrange [lsort -real -index 0 $samples] 0 [expr {$count - 1}]]

    # Check the interleaving
    set last {}
    foreach sample $samples {
        lassign $sample instant phase
        if {$last ne ""} {
            lassign $last last_instant last_phase
            if {$phase == $last_phase} {
                error "phase $phase falls twice in a row, at $last_instant and $instant s"
            }
            if {abs($instant - $last_instant - $period) > 0.1 * $period} {
                error "phase $phase falls [expr {$instant - $last_instant}] s after the other, not $period s"
            }
        }
        set last $sample
    }
    lmap sample $samples {lindex $sample 2}
}

# Tone gains
# Returns each tone's gain in dB against the lowest tone's. Tone k lies at k times the spacing,
# and the record must span whole periods of that grid, so that each tone has its own bin. The
# tones must lie below a quarter of the rate, so that the images of the two phases, at half the
# rate less each tone, fall on none of them.
proc multitone::gains {samples period spacing tones} {
    set count [llength $samples]
    set cycles [expr {$count * $period * $spacing}]
    if {$cycles < 0.5 || abs($cycles - round($cycles)) > 1e-6} {
        error "$count samples of $period s span $cycles periods of the $spacing Hz grid, not a whole number"
    }
    set rate [expr {1.0 / $period}]
    if {$tones < 2 || $tones * $spacing >= $rate / 4.0} {
        error "$tones tones on a $spacing Hz grid do not fit below a quarter of the rate"
    }
    set magnitudes {}
    for {set k 1} {$k <= $tones} {incr k} {
        lappend magnitudes [spectrum::magnitude $samples [expr {$k * $spacing}] $rate]
    }
    set lowest [lindex $magnitudes 0]
    if {$lowest <= 0.0} {
        error "the record holds no lowest tone at $spacing Hz"
    }
    lmap magnitude $magnitudes {
        expr {$magnitude > 0.0 ? 20.0 * log10($magnitude / $lowest) : -400.0}
    }
}

# Gain of the tone at one frequency
proc multitone::tone_gain {gains spacing frequency} {
    set place [expr {$frequency / $spacing}]
    set k [expr {round($place)}]
    if {abs($place - $k) > 1e-6 || $k < 1 || $k > [llength $gains]} {
        error "no tone lies at $frequency Hz"
    }
    lindex $gains [expr {$k - 1}]
}

# Passband figures
# The ripple is the largest less the smallest gain of the tones up to 0.9 fc. The -3 dB point
# is where the gain first falls through -3.0103 dB, interpolated in dB between the two tones
# beside it. The attenuation at 1.25 fc is its tone's loss, positive.
proc multitone::figures {gains spacing corner} {
    variable half_power
    set edge [expr {0.9 * $corner}]
    set passband {}
    set k 0
    foreach gain $gains {
        incr k
        if {$k * $spacing <= $edge * (1.0 + 1e-9)} {
            lappend passband $gain
        }
    }
    if {[llength $passband] < 2} {
        error "fewer than two tones lie below [expr {$edge / 1e6}] MHz"
    }
    set ripple [expr {[tcl::mathfunc::max {*}$passband] - [tcl::mathfunc::min {*}$passband]}]

    # Find the -3 dB point
    set crossing ""
    set k 0
    foreach gain $gains {
        incr k
        if {$gain < $half_power} {
            if {$k == 1} {
                error "the lowest tone lies below its own -3 dB level"
            }
            set before [lindex $gains [expr {$k - 2}]]
            set crossing [expr {($k - 1 + ($before - $half_power) / ($before - $gain)) * $spacing}]
            break
        }
    }
    if {$crossing eq ""} {
        error "no tone falls 3 dB below the lowest tone"
    }
    dict create \
        ripple_db $ripple \
        f3db_mhz [expr {$crossing / 1e6}] \
        atten_1p25fc_db [expr {-[tone_gain $gains $spacing [expr {1.25 * $corner}]]}] \
        gain_3mhz_db [tone_gain $gains $spacing 3.0e6] \
        gain_9mhz_db [tone_gain $gains $spacing 9.0e6]
}

# Measure the record
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage {clock1 sampler1 clock2 sampler2 supply start count period spacing tones}
    set arguments [spectrum::post_arguments $argv $usage]
    lassign $arguments clock1 sampler1 clock2 sampler2 supply start count period spacing tones
    if {[catch {
        foreach name {supply start period spacing} {
            if {![string is double -strict [set $name]] || [set $name] <= 0} {
                error "$name [set $name] is not a positive number"
            }
        }
        foreach name {count tones} {
            if {![string is integer -strict [set $name]] || [set $name] < 2} {
                error "$name [set $name] is not a whole number above 1"
            }
        }

        # Read the ADC's samples where each phase's s falls through 10 % of the supply
        set waves {}
        foreach name [list $clock1 $sampler1 $clock2 $sampler2] {
            lappend waves [spectrum::read_wave [spectrum::run_path $name]]
        }
        set samples [multitone::record {*}$waves [expr {0.1 * $supply}] $start $count $period]
        set gains [multitone::gains $samples $period $spacing $tones]
        set figures [multitone::figures $gains $spacing 10e6]
        set tone [expr {2.0 * [spectrum::magnitude $samples $spacing [expr {1.0 / $period}]] / $count}]
    } message]} {
        puts stderr "multitone: $message"
        exit 1
    }

    # Print the figures
    dict for {key value} $figures {
        puts [format "%s = %.6g" $key $value]
    }
    puts [format "tone_mv = %.6g" [expr {$tone * 1e3}]]
}
