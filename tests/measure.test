# Spectrum measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure spectrum.tcl]

# One-pole reference
# h[n] = (1 - a) a^n with a chosen for a 10 MHz corner at 80 MS/s.
set rate 80e6
set pole 0.4733505
set response {}
for {set n 0} {$n < 192} {incr n} {
    lappend response [expr {(1.0 - $pole) * $pole ** $n}]
}
proc one_pole_db {frequency} {
    global pole rate
    set w [expr {2.0 * acos(-1.0) * $frequency / $rate}]
    return [expr {10.0 * log10((1.0 - $pole) ** 2 / (1.0 - 2.0 * $pole * cos($w) + $pole ** 2))}]
}

puts "measure: one-pole impulse response"
test corner-one-pole {the -3 dB point of a one-pole response} -body {
    set figures [spectrum::lowpass_figures $response $rate 10e6]
    expr {abs([dict get $figures f3db_mhz] - 10.0) < 0.005}
} -result 1

test attenuation-one-pole {attenuation at 1.25 and 1.3 fc against the closed form} -body {
    set figures [spectrum::lowpass_figures $response $rate 10e6]
    list [expr {abs([dict get $figures atten_1p25fc_db] + [one_pole_db 12.5e6]) < 0.001}] \
         [expr {abs([dict get $figures atten_1p3fc_db] + [one_pole_db 13e6]) < 0.001}]
} -result {1 1}

test ripple-one-pole {a monotone response ripples by its loss at 0.9 fc} -body {
    set figures [spectrum::lowpass_figures $response $rate 10e6]
    expr {abs([dict get $figures ripple_db] + [one_pole_db 9e6]) < 0.001}
} -result 1

test corner-inverted {an inverting filter has the same corner} -body {
    set inverted [lmap value $response {expr {-$value}}]
    set figures [spectrum::lowpass_figures $inverted $rate 10e6]
    expr {abs([dict get $figures f3db_mhz] - 10.0) < 0.005}
} -result 1

test corner-wrong-rate {a doubled rate doubles the corner} -body {
    set figures [spectrum::lowpass_figures $response [expr {2 * $rate}] 10e6]
    expr {abs([dict get $figures f3db_mhz] - 20.0) < 0.01}
} -result 1

test no-corner {an allpass record has no -3 dB point} -body {
    spectrum::lowpass_figures [list 1.0 0.0 0.0 0.0] $rate 10e6
} -returnCodes error -match glob -result {*never falls*}

puts "measure: stopband floor"
# Notched responses
# A notch (1 - 2 cos w0 z^-1 + z^-2) at w0 = 2 pi 12.5/80 times ((1 + z^-1)/2)^n. With c = cos w,
# the gain against DC is ((1 + c)/2)^(n/2) |c - cos w0|/(1 - cos w0). Over 12.5 to 40 MHz it peaks
# at c = -1 for n = 0 (3.5, a gain), at c = (cos w0 - 1)/2 for n = 2 (3.343 dB of attenuation) and
# at c = (2 cos w0 - 1)/3 for n = 4 (10.07 dB), while 12.5 MHz itself lies on the notch.
proc notched {order} {
    set notch [expr {cos(2.0 * acos(-1.0) * 12.5 / 80.0)}]
    set response [list 1.0 [expr {-2.0 * $notch}] 1.0]
    for {set k 0} {$k < $order} {incr k} {
        set next {}
        for {set n 0} {$n <= [llength $response]} {incr n} {
            set left [expr {$n < [llength $response] ? [lindex $response $n] : 0.0}]
            set right [expr {$n > 0 ? [lindex $response [expr {$n - 1}]] : 0.0}]
            lappend next [expr {0.5 * ($left + $right)}]
        }
        set response $next
    }
    return $response
}
proc notched_floor_db {order} {
    set notch [expr {cos(2.0 * acos(-1.0) * 12.5 / 80.0)}]
    set peak -1.0
    if {$order == 2} {
        set peak [expr {($notch - 1.0) / 2.0}]
    } elseif {$order == 4} {
        set peak [expr {(2.0 * $notch - 1.0) / 3.0}]
    }
    set gain [expr {((1.0 + $peak) / 2.0) ** ($order / 2.0) * abs($peak - $notch) / (1.0 - $notch)}]
    return [expr {-20.0 * log10($gain)}]
}

test floor-notch-middle {a notch at 1.25 fc does not hide the floor beside it} -body {
    set notched_response [notched 2]
    set floor [spectrum::stopband_floor_db $notched_response $rate 12.5e6 40e6]
    list [expr {-[spectrum::relative_db $notched_response 12.5e6 $rate] > 100.0}] \
         [expr {abs($floor - [notched_floor_db 2]) < 0.005}] [format %.2f $floor]
} -result {1 1 3.34}

test floor-deeper {a steeper skirt gives the deeper floor} -body {
    set floor [spectrum::stopband_floor_db [notched 4] $rate 12.5e6 40e6]
    list [expr {abs($floor - [notched_floor_db 4]) < 0.005}] [format %.2f $floor]
} -result {1 10.07}

test floor-top {a floor at 40 MHz is found at the band's top end, as a gain} -body {
    set floor [spectrum::stopband_floor_db [notched 0] $rate 12.5e6 40e6]
    list [expr {abs($floor - [notched_floor_db 0]) < 0.005}] [format %.2f $floor]
} -result {1 -10.88}

test floor-bottom {a monotone skirt has its floor at 1.25 fc} -body {
    set figures [spectrum::lowpass_figures $response $rate 10e6]
    list [expr {abs([dict get $figures stopband_floor_db] + [one_pole_db 12.5e6]) < 0.001}] \
         [expr {abs([dict get $figures stopband_floor_db] - [dict get $figures atten_1p25fc_db]) < 1e-9}]
} -result {1 1}

test floor-lowpass-figures {the lowpass figures carry the notched floor, not the notch} -body {
    set figures [spectrum::lowpass_figures [notched 4] $rate 4e6]
    set floor [spectrum::stopband_floor_db [notched 4] $rate 5e6 40e6]
    expr {abs([dict get $figures stopband_floor_db] - $floor) < 1e-9}
} -result 1

test floor-empty {an empty stopband fails} -body {
    spectrum::stopband_floor_db $response $rate 40e6 12.5e6
} -returnCodes error -match glob -result {*is empty*}

test floor-above-nyquist {a stopband past half the rate fails} -body {
    spectrum::stopband_floor_db $response $rate 12.5e6 50e6
} -returnCodes error -match glob -result {*above half the rate*}

test floor-garbled {a garbled sample fails} -body {
    spectrum::stopband_floor_db [lreplace $response 3 3 x?] $rate 12.5e6 40e6
} -returnCodes error -match glob -result {*non-numeric*}

puts "measure: stopband notches"

# Notched response
# Convolve a pair of zeros of radius 0.9999 at each frequency given, and a zero at half the rate.
proc zeros_response {args} {
    global rate
    set response {1.0 1.0}
    foreach frequency $args {
        set w [expr {2.0 * acos(-1.0) * $frequency / $rate}]
        set factor [list 1.0 [expr {-2.0 * 0.9999 * cos($w)}] [expr {0.9999 ** 2}]]
        set product {}
        for {set n 0} {$n < [llength $response] + 2} {incr n} {
            set sum 0.0
            for {set m 0} {$m < 3} {incr m} {
                set index [expr {$n - $m}]
                if {$index >= 0 && $index < [llength $response]} {
                    set sum [expr {$sum + [lindex $factor $m] * [lindex $response $index]}]
                }
            }
            lappend product $sum
        }
        set response $product
    }
    return $response
}

test notches-known {two notches at 12.7 and 17.1 MHz} -body {
    set found [spectrum::notches [zeros_response 12.7e6 17.1e6] $rate 12.5e6 39.9e6]
    lmap notch $found target {12.7e6 17.1e6} {expr {abs([lindex $notch 0] - $target) < 1e3}}
} -result {1 1}

test notches-order {zeros given the other way round come back in frequency order} -body {
    set found [spectrum::notches [zeros_response 17.1e6 12.7e6] $rate 12.5e6 39.9e6]
    lmap notch $found target {12.7e6 17.1e6} {expr {abs([lindex $notch 0] - $target) < 1e3}}
} -result {1 1}

test notches-depth {each notch is deeper than the stopband beside it} -body {
    set samples [zeros_response 12.7e6 17.1e6]
    set found [spectrum::notches $samples $rate 12.5e6 39.9e6]
    set beside [expr {-[spectrum::relative_db $samples 15e6 $rate]}]
    list [expr {[lindex $found 0 1] > $beside + 10}] [expr {[lindex $found 1 1] > $beside + 10}]
} -result {1 1}

test notches-wiggle {an echo's shallow wiggles elsewhere in the band do not displace the notches} -body {
    set samples [zeros_response 12.7e6 17.1e6]
    set echoed {}
    for {set n 0} {$n < [llength $samples] + 60} {incr n} {
        set value [expr {$n < [llength $samples] ? [lindex $samples $n] : 0.0}]
        if {$n >= 60} {
            set value [expr {$value + 0.03 * [lindex $samples [expr {$n - 60}]]}]
        }
        lappend echoed $value
    }
    set found [spectrum::notches $echoed $rate 11e6 39.9e6]
    list {*}[lmap notch $found target {12.7e6 17.1e6} {expr {abs([lindex $notch 0] - $target) < 1e3}}] \
         [expr {[llength [spectrum::notches $echoed $rate 11e6 39.9e6 4]] == 4}]
} -result {1 1 1}

test notches-too-few {a response with one notch fails} -body {
    spectrum::notches [zeros_response 12.7e6] $rate 12.5e6 39.9e6
} -returnCodes error -match glob -result {*holds 1 notches, not 2*}

puts "measure: sampling a waveform"
test sample-interpolates {linear interpolation between points} -body {
    spectrum::sample {{0 1 2 3} {0 10 20 30}} 0.5 1.0 3
} -result {5.0 15.0 25.0}

test sample-outside {a window past the waveform fails} -body {
    spectrum::sample {{0 1 2} {0 1 2}} 0.5 1.0 3
} -returnCodes error -match glob -result {*outside*}

set folder [makeDirectory measure_cases]
test read-missing {a missing waveform fails} -body {
    spectrum::read_wave [file join $folder absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a garbled line fails} -body {
    set path [makeFile "0 1\n1e-9 x\n" garbled.txt $folder]
    spectrum::read_wave $path
} -returnCodes error -match glob -result {*does not parse*}

test read-backwards {time that goes back fails} -body {
    set path [makeFile "0 1\n2e-9 2\n1e-9 3\n" backwards.txt $folder]
    spectrum::read_wave $path
} -returnCodes error -match glob -result {*back in time*}

test read-good {two columns read back} -body {
    set path [makeFile "0 1.5\n1e-9 2.5\n" good.txt $folder]
    spectrum::read_wave $path
} -result {{0 1e-9} {1.5 2.5}}

puts "measure: harmonic distortion"
proc tone {second third} {
    set record {}
    set pi [expr {acos(-1.0)}]
    for {set n 0} {$n < 96} {incr n} {
        set phase [expr {2.0 * $pi * 4 * $n / 96.0}]
        lappend record [expr {0.3 * sin($phase) + 0.3 * $second * sin(2 * $phase) + 0.3 * $third * cos(3 * $phase) + 0.3}]
    }
    return $record
}

test thd-known {second and third harmonic at -40 and -60 dBc} -body {
    set thd [spectrum::thd_db [tone 0.01 0.001] 4]
    expr {abs($thd - 10.0 * log10(0.01 ** 2 + 0.001 ** 2)) < 0.001}
} -result 1

test thd-order {a larger harmonic gives the larger distortion, either way round} -body {
    list [expr {[spectrum::thd_db [tone 0.02 0.001] 4] > [spectrum::thd_db [tone 0.001 0.01] 4]}] \
         [expr {[spectrum::thd_db [tone 0.001 0.02] 4] > [spectrum::thd_db [tone 0.01 0.001] 4]}]
} -result {1 1}

test tone-amplitude {the tone's peak amplitude} -body {
    expr {abs([spectrum::tone_amplitude [tone 0 0] 4] - 0.3) < 1e-9}
} -result 1

test thd-bad-bin {a bin past Nyquist fails} -body {
    spectrum::thd_db [tone 0 0] 60
} -returnCodes error -match glob -result {*does not fit*}

puts "measure: impulse record with an offset"
# Build a waveform that steps once per sample: an offset of 0.1 V, then the one-pole response.
proc stepped_wave {offset scale} {
    global response
    set times {}
    set values {}
    for {set n -8} {$n < 192} {incr n} {
        set value [expr {$n < 0 ? $offset : $offset + $scale * [lindex $response $n]}]
        lappend times [expr {$n * 12.5e-9}] [expr {($n + 1) * 12.5e-9 - 1e-12}]
        lappend values $value $value
    }
    return [list $times $values]
}

test impulse-offset {the baseline before the impulse is taken off} -body {
    set record [spectrum::impulse_record [stepped_wave 0.1 0.3] 1e-9 12.5e-9 190 8]
    set figures [spectrum::lowpass_figures $record $rate 10e6]
    list [expr {abs([lindex $record 0] - 0.3 * (1.0 - $pole)) < 1e-9}] \
         [expr {abs([dict get $figures f3db_mhz] - 10.0) < 0.01}]
} -result {1 1}

test impulse-sign {a negative offset and an inverted impulse keep the corner} -body {
    set record [spectrum::impulse_record [stepped_wave -0.2 -0.3] 1e-9 12.5e-9 190 8]
    set figures [spectrum::lowpass_figures $record $rate 10e6]
    list [expr {[lindex $record 0] < 0}] [expr {abs([dict get $figures f3db_mhz] - 10.0) < 0.01}]
} -result {1 1}

test impulse-no-baseline {a record with no baseline fails} -body {
    spectrum::impulse_record [stepped_wave 0.1 0.3] 1e-9 12.5e-9 190 0
} -returnCodes error -match glob -result {*baseline*}

puts "measure: post scripts"
proc write_wave {wave name} {
    global folder
    lassign $wave times values
    set text ""
    foreach time $times value $values {
        append text "$time $value\n"
    }
    return [makeFile $text $name $folder]
}
set here [file dirname [file normalize [info script]]]

test impulse-script {the impulse script prints the corner} -body {
    set path [write_wave [stepped_wave 0.05 0.3] impulse.txt]
    set output [exec tclsh [file join $here .. measure impulse.tcl] $path 1e-9 12.5e-9 190 8]
    regexp {f3db_mhz = ([0-9.eE+-]+)} $output -> corner
    expr {abs($corner - 10.0) < 0.01}
} -result 1

test impulse-script-floor {the impulse script prints the floor beside a notch} -body {
    set times {}
    set values {}
    set n -8
    foreach value [concat {0 0 0 0 0 0 0 0} [notched 2] [lrepeat 190 0.0]] {
        lappend times [expr {$n * 12.5e-9}] [expr {($n + 1) * 12.5e-9 - 1e-12}]
        lappend values [expr {0.3 + 0.1 * $value}] [expr {0.3 + 0.1 * $value}]
        incr n
    }
    set path [write_wave [list $times $values] notched.txt]
    set output [exec tclsh [file join $here .. measure impulse.tcl] $path 1e-9 12.5e-9 192 8]
    regexp {stopband_floor_db = ([0-9.eE+-]+)} $output -> floor
    regexp {atten_1p25fc_db = ([0-9.eE+-]+)} $output -> notch
    list [expr {abs($floor - [notched_floor_db 2]) < 0.005}] [expr {$notch > 100.0}]
} -result {1 1}

test impulse-script-notches {the impulse script prints the notches it is asked for} -body {
    set times {}
    set values {}
    set n -8
    foreach value [concat {0 0 0 0 0 0 0 0} [zeros_response 12.7e6 17.1e6] [lrepeat 190 0.0]] {
        lappend times [expr {$n * 12.5e-9}] [expr {($n + 1) * 12.5e-9 - 1e-12}]
        lappend values [expr {0.3 + 0.1 * $value}] [expr {0.3 + 0.1 * $value}]
        incr n
    }
    set path [write_wave [list $times $values] zeros.txt]
    set output [exec tclsh [file join $here .. measure impulse.tcl] $path 1e-9 12.5e-9 192 8 2]
    regexp {notch1_mhz = ([0-9.eE+-]+)} $output -> first
    regexp {notch2_mhz = ([0-9.eE+-]+)} $output -> second
    list [expr {abs($first - 12.7) < 0.001}] [expr {abs($second - 17.1) < 0.001}]
} -result {1 1}

test impulse-script-no-notch {the impulse script fails when a notch asked for is missing} -body {
    set path [write_wave [stepped_wave 0.05 0.3] impulse.txt]
    exec tclsh [file join $here .. measure impulse.tcl] $path 1e-9 12.5e-9 190 8 2
} -returnCodes error -match glob -result {*holds 0 notches, not 2*}

test impulse-script-notch-count {a garbled notch count fails} -body {
    set path [write_wave [stepped_wave 0.05 0.3] impulse.txt]
    exec tclsh [file join $here .. measure impulse.tcl] $path 1e-9 12.5e-9 190 8 two
} -returnCodes error -match glob -result {*not a positive whole number*}

test impulse-script-missing {the impulse script fails on a missing waveform} -body {
    exec tclsh [file join $here .. measure impulse.tcl] [file join $folder none.txt] 1e-9 12.5e-9 190 8
} -returnCodes error -match glob -result {*missing*}

test impulse-script-arguments {the impulse script fails on a short argument list} -body {
    exec tclsh [file join $here .. measure impulse.tcl] impulse.txt 1e-9 12.5e-9
} -returnCodes error -match glob -result {*usage*}

test distortion-script {the distortion script prints the THD and the tone} -body {
    set times {}
    set values {}
    set n 0
    foreach value [tone 0.01 0.001] {
        lappend times [expr {$n * 12.5e-9}] [expr {($n + 1) * 12.5e-9 - 1e-12}]
        lappend values $value $value
        incr n
    }
    set path [write_wave [list $times $values] tone.txt]
    set output [exec tclsh [file join $here .. measure distortion.tcl] $path 1e-9 12.5e-9 96 4]
    regexp {thd_dbc = ([0-9.eE+-]+)} $output -> thd
    regexp {tone_vpp = ([0-9.eE+-]+)} $output -> swing
    list [expr {abs($thd - 10.0 * log10(0.01 ** 2 + 0.001 ** 2)) < 0.001}] [expr {abs($swing - 0.6) < 1e-6}]
} -result {1 1}

test distortion-script-garbled {the distortion script fails on a garbled waveform} -body {
    set path [makeFile "0 1\n1e-9 nan?\n" bad_tone.txt $folder]
    exec tclsh [file join $here .. measure distortion.tcl] $path 0 1e-9 2 1
} -returnCodes error -match glob -result {*does not parse*}

cleanupTests
