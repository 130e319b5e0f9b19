# Distortion script tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. measure distortion.tcl]
set folder [makeDirectory distortion_cases]

# Held tone waveform
# Write a bin-4 tone of the given peak in a 96-sample record, each sample held for one
# sample period, 100 samples unless told. From sample 24 on, the peak is `later` if given.
proc held_tone {path peak {harmonic 0.0} {length 100} {later ""}} {
    set channel [open $path w]
    for {set n 0} {$n < $length} {incr n} {
        set phase [expr {2.0 * acos(-1.0) * 4 * $n / 96.0}]
        set amplitude $peak
        if {$later ne "" && $n >= 24} {
            set amplitude $later
        }
        set value [expr {$amplitude * sin($phase) + $harmonic * sin(3.0 * $phase)}]
        puts $channel "[expr {$n * 12.5e-9}] $value"
        puts $channel "[expr {($n + 1) * 12.5e-9 - 1e-12}] $value"
    }
    close $channel
    return $path
}
proc figure {output name} {
    if {![regexp "$name = (\[0-9.eE+-\]+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

puts "distortion: gain of the full-scale tone against the small one"
test gain-equal {equal gains give no error} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    list [expr {abs([figure $output gain_error_db]) < 1e-6}] [expr {abs([figure $output small_vpp] - 0.06) < 1e-6}]
} -result {1 1}

test gain-compressed {a full-scale tone 1 % short reads -0.0873 dB} -body {
    set large [held_tone [file join $folder large.txt] 0.297]
    set small [held_tone [file join $folder small.txt] 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    expr {abs([figure $output gain_error_db] - 20.0 * log10(0.99)) < 1e-4}
} -result 1

test gain-expanded {a small tone 1 % short reads +0.0873 dB, the sign swapped} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.0297]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    expr {abs([figure $output gain_error_db] + 20.0 * log10(0.99)) < 1e-4}
} -result 1

test gain-ratio {a ratio of 5 in place of 10 reads 6 dB high} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 5]
    expr {abs([figure $output gain_error_db] - 20.0 * log10(2.0)) < 1e-4}
} -result 1

test distortion-with-small {the THD comes from the full-scale record alone} -body {
    set large [held_tone [file join $folder large.txt] 0.3 0.003]
    set small [held_tone [file join $folder small.txt] 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    expr {abs([figure $output thd_dbc] + 40.0) < 0.001}
} -result 1

puts "distortion: the small record is one period of the tone"
test small-one-period {a small record that ends after one period is enough} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03 0.0 25]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    expr {abs([figure $output gain_error_db]) < 1e-6}
} -result 1

test small-first-period {only the first period of the small record counts} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03 0.0 100 0.06]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10]
    list [expr {abs([figure $output small_vpp] - 0.06) < 1e-6}] [expr {abs([figure $output gain_error_db]) < 1e-6}]
} -result {1 1}

test small-short {a small record shorter than one period fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03 0.0 20]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10
} -returnCodes error -match glob -result {*outside the waveform*}

test small-uneven {a record that holds no whole period of the tone fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03]
    exec tclsh $script $large 1e-9 12.5e-9 96 5 $small 10
} -returnCodes error -match glob -result {*no whole period*}

test small-missing {a missing small record fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 [file join $folder none.txt] 10
} -returnCodes error -match glob -result {*missing*}

test small-silent {a small record with no tone fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder silent.txt] 0.0]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 $small 10
} -returnCodes error -match glob -result {*no tone*}

test ratio-garbled {a ratio that is not a number fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set small [held_tone [file join $folder small.txt] 0.03]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 $small ten
} -returnCodes error -match glob -result {*not a positive number*}

test arguments-short {a small record with no ratio fails} -body {
    exec tclsh $script large.txt 1e-9 12.5e-9 96 4 small.txt
} -returnCodes error -match glob -result {*usage*}

puts "distortion: the small record from its own start"
test small-own-start {a small tone that follows the full-scale one in the same record reads from its own start} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set both [held_tone [file join $folder both.txt] 0.3 0.0 100 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $both 10 301e-9]
    list [expr {abs([figure $output small_vpp] - 0.06) < 1e-6}] [expr {abs([figure $output gain_error_db]) < 1e-6}]
} -result {1 1}

test small-own-start-ignored {the same record read from the full-scale start reads the full tone, 20 dB off} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set both [held_tone [file join $folder both.txt] 0.3 0.0 100 0.03]
    set output [exec tclsh $script $large 1e-9 12.5e-9 96 4 $both 10 1e-9]
    expr {abs([figure $output gain_error_db] + 20.0) < 1e-6}
} -result 1

test small-start-garbled {a small start that is not a time fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set both [held_tone [file join $folder both.txt] 0.3 0.0 100 0.03]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 $both 10 later
} -returnCodes error -match glob -result {*not a time*}

test small-start-late {a small start whose period runs past the record fails} -body {
    set large [held_tone [file join $folder large.txt] 0.3]
    set both [held_tone [file join $folder both.txt] 0.3 0.0 100 0.03]
    exec tclsh $script $large 1e-9 12.5e-9 96 4 $both 10 1000e-9
} -returnCodes error -match glob -result {*outside the waveform*}

puts "distortion: both tones in one run"

# Full-scale tone stepped down to a small one
# Write a bin-4 tone of the given peak for `step` held samples, then of the small peak, with a
# third harmonic on the full-scale part alone. The small record starts at sample `step`.
proc stepped_tone {path peak small {harmonic 0.0} {step 101} {length 130}} {
    set channel [open $path w]
    for {set n 0} {$n < $length} {incr n} {
        set phase [expr {2.0 * acos(-1.0) * 4 * $n / 96.0}]
        if {$n < $step} {
            set value [expr {$peak * sin($phase) + $harmonic * sin(3.0 * $phase)}]
        } else {
            set value [expr {$small * sin($phase)}]
        }
        puts $channel "[expr {$n * 12.5e-9}] $value"
        puts $channel "[expr {($n + 1) * 12.5e-9 - 1e-12}] $value"
    }
    close $channel
    return $path
}

test one-run-known {both records of one waveform read the known gain, levels and distortion} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.03 0.003]
    set output [exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10 1263.5e-9]
    list [expr {abs([figure $output gain_error_db]) < 1e-6}] \
        [expr {abs([figure $output small_vpp] - 0.06) < 1e-6}] \
        [expr {abs([figure $output tone_vpp] - 0.6) < 1e-6}] \
        [expr {abs([figure $output thd_dbc] + 40.0) < 0.001}]
} -result {1 1 1 1}

test one-run-small-half {a small tone at half its level reads 6.02 dB high} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.015]
    set output [exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10 1263.5e-9]
    expr {abs([figure $output gain_error_db] - 20.0 * log10(2.0)) < 1e-4}
} -result 1

test one-run-full-half {a full-scale tone at half its level reads 6.02 dB low} -body {
    set both [stepped_tone [file join $folder one.txt] 0.15 0.03]
    set output [exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10 1263.5e-9]
    expr {abs([figure $output gain_error_db] + 20.0 * log10(2.0)) < 1e-4}
} -result 1

test one-run-swapped {records read in swapped order give 40 dB of gain error} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.03 0.0 101 230]
    set output [exec tclsh $script $both 1263.5e-9 12.5e-9 96 4 $both 10 1e-9]
    expr {abs([figure $output gain_error_db] + 40.0) < 1e-4}
} -result 1

test one-run-no-small-start {one waveform with no small start reads the full-scale record twice and fails} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.03]
    exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10
} -returnCodes error -match glob -result {*overlaps the full-scale record*}

test one-run-overlap {a small start inside the full-scale record fails} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.03]
    exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10 1188.5e-9
} -returnCodes error -match glob -result {*overlaps the full-scale record*}

test one-run-cut {a waveform that ends inside the small record fails} -body {
    set both [stepped_tone [file join $folder one.txt] 0.3 0.03 0.0 101 110]
    exec tclsh $script $both 1e-9 12.5e-9 96 4 $both 10 1263.5e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test one-run-missing {a missing waveform fails} -body {
    set none [file join $folder none.txt]
    exec tclsh $script $none 1e-9 12.5e-9 96 4 $none 10 1263.5e-9
} -returnCodes error -match glob -result {*missing*}

test one-run-garbled {a waveform with a garbled line fails} -body {
    set garbled [file join $here cases distortion_garbled.txt]
    exec tclsh $script $garbled 1e-9 12.5e-9 2 1 $garbled 10 30e-9
} -returnCodes error -match glob -result {*line 3 does not parse*}

puts "distortion: double-sampling image"

# Held samples with a phase-alternating gain
# Write a bin-4 tone of 0.3 V peak whose even samples are scaled by 1 + error and odd ones by
# 1 - error, which puts a line of error times the tone at bin 44.
proc alternating_tone {path error {line 0.0} {place 44}} {
    set channel [open $path w]
    for {set n 0} {$n < 100} {incr n} {
        set phase [expr {2.0 * acos(-1.0) * 4 * $n / 96.0}]
        set sign [expr {$n % 2 == 0 ? 1.0 : -1.0}]
        set value [expr {0.3 * sin($phase) * (1.0 + $sign * $error) + $line * cos(2.0 * acos(-1.0) * $place * $n / 96.0)}]
        puts $channel "[expr {$n * 12.5e-9}] $value"
        puts $channel "[expr {($n + 1) * 12.5e-9 - 1e-12}] $value"
    }
    close $channel
    return $path
}

test image-known {a 1 % phase-alternating gain reads -40 dB} -body {
    set output [exec tclsh $script [alternating_tone [file join $folder image.txt] 0.01] 1e-9 12.5e-9 96 4]
    expr {abs([figure $output image_dbc] + 40.0) < 1e-3}
} -result 1

test image-doubled {a 2 % phase-alternating gain reads 6 dB higher} -body {
    set output [exec tclsh $script [alternating_tone [file join $folder image.txt] 0.02] 1e-9 12.5e-9 96 4]
    expr {abs([figure $output image_dbc] + 33.979) < 1e-3}
} -result 1

test image-sign {a gain that alternates the other way reads the same} -body {
    set output [exec tclsh $script [alternating_tone [file join $folder image.txt] -0.01] 1e-9 12.5e-9 96 4]
    expr {abs([figure $output image_dbc] + 40.0) < 1e-3}
} -result 1

test image-other-line {a line at bin 40 is not the image} -body {
    set output [exec tclsh $script [alternating_tone [file join $folder image.txt] 0.0 0.003 40] 1e-9 12.5e-9 96 4]
    expr {[figure $output image_dbc] < -200}
} -result 1

test image-odd-record {a record of odd length has no image bin} -body {
    set output [exec tclsh $script [alternating_tone [file join $folder image.txt] 0.01] 1e-9 12.5e-9 95 4]
} -returnCodes error -match glob -result {*no distinct image*}

cleanupTests
