# Multisine measurement tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. measure multitone.tcl]
source $script
set cases [file join $here cases]
set folder [makeDirectory multitone_cases]

# Known response
# 28 tones on a 500 kHz grid at 7 mV behind the filter, flat to 9 MHz but for 3 MHz at -0.10 dB
# and 9 MHz at +0.30 dB, with the -3 dB point at 9.9 MHz between the 9.5 MHz tone (2 dB above
# it) and the 10 MHz tone (0.5 dB below it), and 40 dB of loss at 12.5 MHz. The ripple is
# 0.40 dB, and each tone's phase differs, as behind a filter.
set half_power [expr {-10.0 * log10(2.0)}]
proc known_gains {{low -0.10} {high 0.30}} {
    global half_power
    set gains [lrepeat 18 0.0]
    lset gains 5 $low
    lset gains 17 $high
    lappend gains [expr {$half_power + 2.0}] [expr {$half_power - 0.5}] -8.0 -15.0 -25.0 -35.0 \
        -40.0 -45.0 -50.0 -50.0
}

# Filter output at one time
proc output {gains time} {
    set pi [expr {acos(-1.0)}]
    set value 0.0
    set k 0
    foreach gain $gains {
        incr k
        set phase [expr {-$pi * $k * ($k - 1) / 28.0 - 2.0 * $pi * $k * 500e3 * 150e-9}]
        set value [expr {$value + 7e-3 * 10.0 ** ($gain / 20.0) * sin(2.0 * $pi * $k * 500e3 * $time + $phase)}]
    }
    return $value
}

# Sampling phases and samplers
# Sample n falls at 20 ns + n 12.5 ns, odd samples on phase 1 and even on phase 2. Each s rises
# 12.18 ns before its sample, falls from 0.18 ns before it in 0.2 ns, and so crosses 10 % of the
# 1.2 V supply at the sample. Its sampler reads 0 V before s rises, the output half way from the
# last sample to this one as s crosses 90 % on its rise, the sample from 2 ns after the rise on,
# and is cleared to 0 V over 1 ns from 0.32 ns after its sample, as the other s rises.
proc write_phases {gains name {count 180}} {
    global folder
    set texts {1 {} 2 {}}
    set held {1 {} 2 {}}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {20e-9 + $n * 12.5e-9}]
        set phase [expr {$n % 2 ? 1 : 2}]
        set sample [output $gains $time]
        set last [output $gains [expr {$time - 12.5e-9}]]
        foreach {offset level} {-12.18e-9 0 -11.98e-9 1.2 -0.18e-9 1.2 0.02e-9 0} {
            dict append texts $phase [format "%.12e %g\n" [expr {$time + $offset}] $level]
        }
        foreach {offset value} [list -12.18e-9 0.0 -12.0e-9 [expr {0.5 * ($last + $sample)}] \
                -10.18e-9 $sample 0.32e-9 $sample 1.32e-9 0.0] {
            dict append held $phase [format "%.12e %.12e\n" [expr {$time + $offset}] $value]
        }
    }
    set paths {}
    foreach phase {1 2} {
        lappend paths [makeFile [dict get $texts $phase] ${name}_s$phase.txt $folder] \
            [makeFile [dict get $held $phase] ${name}_sample$phase.txt $folder]
    }
    return $paths
}

# Read waves back
proc waves {paths} {
    lmap path $paths {spectrum::read_wave $path}
}

# Invert a sampling phase
# A phase read upside down falls through 10 % where the real s rises through 90 %.
proc inverted {wave} {
    lassign $wave times values
    list $times [lmap value $values {expr {1.2 - $value}}]
}

proc known_figures {gains} {
    set samples [multitone::record {*}[waves [write_phases $gains known]] 0.12 100e-9 160 12.5e-9]
    multitone::figures [multitone::gains $samples 12.5e-9 500e3 28] 500e3 10e6
}

# Read the figures a script prints
proc printed_figures {output} {
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc close_to {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) < $tolerance}
}

puts "multitone: a known response"
test known-figures {ripple, corner, attenuation and gains of a known response} -body {
    set figures [known_figures [known_gains]]
    list [close_to $figures ripple_db 0.40 1e-6] [close_to $figures f3db_mhz 9.9 1e-6] \
        [close_to $figures atten_1p25fc_db 40.0 1e-6] [close_to $figures gain_3mhz_db -0.10 1e-6] \
        [close_to $figures gain_9mhz_db 0.30 1e-6]
} -result {1 1 1 1 1}

test known-swapped {the low and the high gain swapped give the same ripple and swapped gains} -body {
    set figures [known_figures [known_gains 0.30 -0.10]]
    list [close_to $figures ripple_db 0.40 1e-6] [close_to $figures gain_3mhz_db 0.30 1e-6] \
        [close_to $figures gain_9mhz_db -0.10 1e-6]
} -result {1 1 1}

test known-band-edge {a peak of +1 dB at 9.5 MHz lies outside the ripple and moves the corner} -body {
    set gains [known_gains]
    lset gains 18 1.0
    set figures [known_figures $gains]
    set corner [expr {9.5 + 0.5 * (1.0 - $half_power) / (1.0 - $half_power + 0.5)}]
    list [close_to $figures ripple_db 0.40 1e-6] [close_to $figures f3db_mhz $corner 1e-6] \
        [format %.4f $corner]
} -result {1 1 9.9446}

test known-sign {a gain below the lowest tone is read as a loss, not a gain} -body {
    set samples [multitone::record {*}[waves [write_phases [known_gains] known]] 0.12 100e-9 160 12.5e-9]
    set gains [multitone::gains $samples 12.5e-9 500e3 28]
    list [expr {abs([lindex $gains 0]) < 1e-12}] [expr {abs([lindex $gains 24] + 40.0) < 1e-6}]
} -result {1 1}

test known-record-start {a record one sample later gives the same figures} -body {
    set samples [multitone::record {*}[waves [write_phases [known_gains] known]] 0.12 112.5e-9 160 12.5e-9]
    set figures [multitone::figures [multitone::gains $samples 12.5e-9 500e3 28] 500e3 10e6]
    list [close_to $figures ripple_db 0.40 1e-6] [close_to $figures f3db_mhz 9.9 1e-6]
} -result {1 1}

puts "multitone: the sampling edge"
test edge-falling {the samples are the sampler's values as s falls} -body {
    set samples [multitone::record {*}[waves [write_phases [known_gains] known]] 0.12 100e-9 4 12.5e-9]
    lmap sample $samples n {7 8 9 10} {
        expr {abs($sample - [output [known_gains] [expr {20e-9 + $n * 12.5e-9}]]) < 1e-12}
    }
} -result {1 1 1 1}

test edge-rising {read where s rises, the samples mix two outputs and the figures are wrong} -body {
    lassign [waves [write_phases [known_gains] known]] clock1 held1 clock2 held2
    set samples [multitone::record [inverted $clock1] $held1 [inverted $clock2] $held2 0.12 100e-9 160 12.5e-9]
    set figures [multitone::figures [multitone::gains $samples 12.5e-9 500e3 28] 500e3 10e6]
    list [close_to $figures ripple_db 0.40 0.05] [close_to $figures f3db_mhz 9.9 0.05] \
        [close_to $figures atten_1p25fc_db 40.0 0.5] [close_to $figures gain_9mhz_db 0.30 0.1]
} -result {0 0 0 0}

puts "multitone: records that must fail"
test record-short {a record past the waveform's end fails} -body {
    multitone::record {*}[waves [write_phases [known_gains] short 100]] 0.12 100e-9 160 12.5e-9
} -returnCodes error -match glob -result {*fall * times through 0.12 V from 100e-9 s, not 160}

test record-stuck {a phase that never falls fails} -body {
    lassign [waves [write_phases [known_gains] known]] clock1 held1 clock2 held2
    lassign $clock1 times
    multitone::record [list $times [lrepeat [llength $times] 1.2]] $held1 $clock2 $held2 0.12 100e-9 160 12.5e-9
} -returnCodes error -match glob -result {*not 160}

test record-missed-edge {a phase that skips a fall fails} -body {
    lassign [waves [write_phases [known_gains] known]] clock1 held1 clock2 held2
    lassign $clock1 times values
    # Hold s1 high through its sample at 20 ns + 21 x 12.5 ns
    set index [lsearch -real -sorted -bisect $times 282.6e-9]
    lset values $index 1.2
    lset values [expr {$index + 1}] 1.2
    multitone::record [list $times $values] $held1 $clock2 $held2 0.12 100e-9 160 12.5e-9
} -returnCodes error -match glob -result {*phase 2 falls twice in a row*}

test gains-grid {a tone grid the record does not span whole fails} -body {
    multitone::gains [lrepeat 160 0.1] 12.5e-9 400e3 28
} -returnCodes error -match glob -result {*not a whole number}

test gains-images {tones that reach a quarter of the rate fail} -body {
    multitone::gains [lrepeat 160 0.1] 12.5e-9 500e3 40
} -returnCodes error -match glob -result {*below a quarter of the rate}

test gains-silent {a record with no lowest tone fails} -body {
    multitone::gains [lrepeat 160 0.0] 12.5e-9 500e3 28
} -returnCodes error -match glob -result {*no lowest tone*}

test figures-no-corner {a response that never falls 3 dB fails} -body {
    multitone::figures [lrepeat 28 0.0] 500e3 10e6
} -returnCodes error -match glob -result {*no tone falls 3 dB*}

test figures-no-tone {an attenuation tone missing from the grid fails} -body {
    multitone::figures [lrange [known_gains] 0 21] 500e3 10e6
} -returnCodes error -match glob -result {*no tone lies at 12500000.0 Hz}

puts "multitone: the script"
test script-figures {the script prints the known figures and the lowest tone} -body {
    set paths [write_phases [known_gains] script]
    set output [exec tclsh $script {*}$paths 1.2 100e-9 160 12.5e-9 500e3 28]
    set figures [printed_figures $output]
    list [close_to $figures ripple_db 0.40 1e-5] [close_to $figures f3db_mhz 9.9 1e-5] \
        [close_to $figures atten_1p25fc_db 40.0 1e-4] [close_to $figures tone_mv 7.0 1e-5]
} -result {1 1 1 1}

test script-missing {a missing sampler file fails} -body {
    set paths [write_phases [known_gains] script]
    lset paths 1 [file join $folder none.txt]
    exec tclsh $script {*}$paths 1.2 100e-9 160 12.5e-9 500e3 28
} -returnCodes error -match glob -result {*none.txt is missing*}

test script-garbled {a garbled sampler file fails} -body {
    set paths [write_phases [known_gains] script]
    lset paths 3 [file join $cases multitone_garbled.txt]
    exec tclsh $script {*}$paths 1.2 100e-9 160 12.5e-9 500e3 28
} -returnCodes error -match glob -result {*line 3 does not parse*}

test script-count {a garbled count fails} -body {
    set paths [write_phases [known_gains] script]
    exec tclsh $script {*}$paths 1.2 100e-9 160x 12.5e-9 500e3 28
} -returnCodes error -match glob -result {*count 160x is not a whole number*}

test script-arguments {a short argument list fails} -body {
    exec tclsh $script s1.txt sample1.txt s2.txt sample2.txt 1.2
} -returnCodes error -match glob -result {*usage*}

cleanupTests
