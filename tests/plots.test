# Datasheet plot tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root doc plots.tcl]
source $script

set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sawladder-plots-[pid]]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# Write a waveform
# Put each sample at start + n x 12.5 ns, with a point between samples on the straight line,
# so that the sampler must land on the sample times.
proc write_wave {path start values {delay 0.0}} {
    file mkdir [file dirname $path]
    set log [open "[file rootname $path].log" w]
    puts $log "network_delay_ns = [expr {$delay * 1e9}]"
    close $log
    set start [expr {$start + $delay}]
    set channel [open $path w]
    set previous ""
    set n 0
    foreach value $values {
        set time [expr {$start + $n * 12.5e-9}]
        if {$previous ne ""} {
            puts $channel "[expr {$time - 6.25e-9}] [expr {0.5 * ($previous + $value)}]"
        }
        puts $channel "$time $value"
        set previous $value
        incr n
    }
    close $channel
    return $path
}

# Impulse waveform of an FIR
# Ten quiet samples before the impulse at 1000 ns, then the taps and zeros up to 200 samples,
# all on an output offset that the baseline must take away.
proc fir_wave {path taps {offset 0.02} {delay 0.0}} {
    set values {}
    for {set n 0} {$n < 10} {incr n} {
        lappend values $offset
    }
    for {set n 0} {$n < 200} {incr n} {
        lappend values [expr {($n < [llength $taps] ? [lindex $taps $n] : 0.0) + $offset}]
    }
    write_wave $path [expr {1000e-9 - 10 * 12.5e-9}] $values $delay
}

# Model samples of an FIR
proc fir_model {path taps {count 192}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    for {set n 0} {$n < $count} {incr n} {
        puts $channel "$n [expr {$n < [llength $taps] ? [lindex $taps $n] : 0.0}]"
    }
    close $channel
    return $path
}

# Tone waveform
# A 0.3 V peak tone in bin 4 of 96 samples from 2600 ns, on a 0.3 V offset, with extra
# components given as {bin amplitude} at cosine phase.
proc tone_wave {path {tone 0.3} {extra {}}} {
    global pi
    set values {}
    for {set n -4} {$n < 100} {incr n} {
        set value [expr {0.3 + $tone * sin(2.0 * $pi * 4 * $n / 96.0)}]
        foreach component $extra {
            lassign $component bin amplitude
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $n / 96.0)}]
        }
        lappend values $value
    }
    write_wave $path [expr {2600e-9 - 4 * 12.5e-9}] $values
}

# Level at a frequency
proc level_at {pairs frequency} {
    foreach pair $pairs {
        if {abs([lindex $pair 0] - $frequency) < 1.0} {
            return [lindex $pair 1]
        }
    }
    error "no point at $frequency Hz"
}

# Binomial FIR gain against DC
# (1 + z^-1)^m / 2^m has the gain cos(pi f / fs)^m.
proc binomial_db {order frequency} {
    global pi
    expr {20.0 * $order * log10(abs(cos($pi * $frequency / 80e6)))}
}

# Width and height of a PNG
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG"} {
        error "$path is no PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

# Run the script
proc run_plots {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    list $status $output
}

puts "plots: response of a known FIR"
test response-binomial {a (1 + z^-1)^2 / 4 impulse on an offset reads cos^2 against DC} -body {
    set pairs [plots::magnitude_db [plots::impulse_response [fir_wave [file join $scratch fir2.txt] {0.25 0.5 0.25}]]]
    lmap frequency {0.0 10e6 20e6 30e6} {
        expr {abs([level_at $pairs $frequency] - [binomial_db 2 $frequency]) < 1e-6}
    }
} -result {1 1 1 1}

test response-half {a (1 + z^-1) / 2 impulse is 3.01 dB down at 20 MHz, so the rate is 80 MS/s} -body {
    set pairs [plots::magnitude_db [plots::impulse_response [fir_wave [file join $scratch fir1.txt] {0.5 0.5}]]]
    format %.4f [level_at $pairs 20e6]
} -result -3.0103

test response-grid {the grid runs from 0 to 40 MHz in 50 kHz steps} -body {
    set pairs [plots::magnitude_db [plots::impulse_response [fir_wave [file join $scratch fir1.txt] {0.5 0.5}]]]
    list [llength $pairs] [lindex $pairs 0 0] [expr {round([lindex $pairs end 0])}]
} -result {801 0.0 40000000}

test response-offset {the offset before the impulse is taken away} -body {
    set response [plots::impulse_response [fir_wave [file join $scratch fir_offset.txt] {0.5 0.5} 0.2]]
    list [llength $response] [format %.6f [lindex $response 0]] [format %.6f [lindex $response 5]]
} -result {192 0.500000 0.000000}

test response-delay {a record that its log puts 5 ns after the edge reads the same taps} -body {
    set response [plots::impulse_response [fir_wave [file join $scratch fir_delay.txt] {0.25 0.5 0.25} 0.02 5e-9]]
    lmap value [lrange $response 0 3] {format %.6f [expr {abs($value) < 5e-7 ? 0.0 : $value}]}
} -result {0.250000 0.500000 0.250000 0.000000}

test response-delay-ignored {the same record read at the edge gives other taps} -body {
    set path [fir_wave [file join $scratch fir_delay_zero.txt] {0.25 0.5 0.25} 0.02 5e-9]
    set log [open [file join $scratch fir_delay_zero.log] w]
    puts $log "network_delay_ns = 0"
    close $log
    set response [plots::impulse_response $path]
    expr {abs([lindex $response 1] - 0.5) > 0.01}
} -result 1

test response-no-log {a record without its deck's log fails} -body {
    set path [fir_wave [file join $scratch fir_no_log.txt] {0.5 0.5}]
    file delete [file join $scratch fir_no_log.log]
    plots::impulse_response $path
} -returnCodes error -match glob -result {*fir_no_log.log*is missing}

test response-garbled-log {a log whose delay does not read as a number fails} -body {
    set path [fir_wave [file join $scratch fir_garbled.txt] {0.5 0.5}]
    set log [open [file join $scratch fir_garbled.log] w]
    puts $log "network_delay_ns = late"
    close $log
    plots::impulse_response $path
} -returnCodes error -match glob -result {*does not print network_delay_ns once as a number}

test response-model {the model's samples of the same FIR give the same curve} -body {
    set pairs [plots::magnitude_db [plots::model_response [fir_model [file join $scratch model.txt] {0.25 0.5 0.25}]]]
    lmap frequency {10e6 20e6 30e6} {
        expr {abs([level_at $pairs $frequency] - [binomial_db 2 $frequency]) < 1e-6}
    }
} -result {1 1 1}

puts "plots: spectrum of a known tone"
test spectrum-levels {a harmonic, the image and a component at half the rate read their levels} -body {
    set path [tone_wave [file join $scratch tone.txt] 0.3 {{8 0.003} {44 0.00003} {48 0.0003}}]
    set pairs [plots::spectrum_dbc [plots::tone_record $path] 4]
    lmap frequency [list [expr {80e6 * 4 / 96}] [expr {80e6 * 8 / 96}] [expr {80e6 * 44 / 96}] 40e6] {
        format %.3f [level_at $pairs $frequency]
    }
} -result {0.000 -40.000 -80.000 -60.000}

test spectrum-bins {bins 1 to 48 at 0.8333 MHz, empty bins at the floor} -body {
    set pairs [plots::spectrum_dbc [plots::tone_record [tone_wave [file join $scratch tone.txt]]] 4]
    list [llength $pairs] [format %.4f [expr {[lindex $pairs 0 0] / 1e6}]] [lindex $pairs 4 1]
} -result {48 0.8333 -120.0}

test spectrum-larger {a component above the tone reads above 0 dBc} -body {
    set path [tone_wave [file join $scratch tone.txt] 0.03 {{8 0.3}}]
    format %.3f [level_at [plots::spectrum_dbc [plots::tone_record $path] 4] [expr {80e6 * 8 / 96}]]
} -result 20.000

test spectrum-no-tone {a record without the tone fails} -body {
    plots::spectrum_dbc [lrepeat 96 0.3] 4
} -returnCodes error -match glob -result {*no tone*}

test spectrum-short {a tone file that ends before the record fails} -body {
    set path [write_wave [file join $scratch tone_short.txt] 2600e-9 [lrepeat 50 0.3]]
    plots::tone_record $path
} -returnCodes error -match glob -result {*outside the waveform*}

puts "plots: missing and garbled inputs"
test wave-garbled {a waveform with a garbled line fails} -body {
    plots::impulse_response [file join $cases plots_garbled.txt]
} -returnCodes error -match glob -result {*line 6 does not parse*}

test wave-missing {a missing waveform fails} -body {
    plots::impulse_response [file join $cases plots_none.txt]
} -returnCodes error -match glob -result {*missing*}

test model-short {a model response short of 192 samples fails} -body {
    plots::model_response [file join $cases plots_model_short.txt]
} -returnCodes error -match glob -result {*holds 5 of 192*}

puts "plots: corners of a run folder"
test corners-order {the locked corners come first in their order, others after} -body {
    set folder [file join $scratch order]
    foreach path {filter_impulse/ff_cold filter_impulse/extra filter_impulse/tt filter_impulse/ss_hot} {
        file mkdir [file join $folder $path]
    }
    plots::corners $folder
} -result {tt ss_hot ff_cold extra}

test corners-missing {a missing run folder fails} -body {
    plots::corners [file join $scratch none]
} -returnCodes error -match glob -result {*is missing*}

test corners-empty {a run folder without an impulse bench fails} -body {
    file mkdir [file join $scratch empty filter_thd tt]
    plots::corners [file join $scratch empty]
} -returnCodes error -match glob -result {*no filter_impulse corner*}

test run-file-bench {the first bench that has the file is taken} -body {
    set folder [file join $scratch both]
    fir_wave [file join $folder filter_impulse tt impulse.txt] {0.5 0.5}
    fir_wave [file join $folder filter_thd tt impulse.txt] {0.5 0.5}
    list [file tail [file dirname [file dirname [plots::run_file $folder {filter_impulse filter_thd} tt impulse.txt]]]] \
         [file tail [file dirname [file dirname [plots::run_file $folder {filter_thd filter_impulse} tt impulse.txt]]]]
} -result {filter_impulse filter_thd}

test run-file-missing {a corner folder without its impulse fails} -body {
    set folder [file join $scratch unrun]
    file mkdir [file join $folder filter_impulse ss_cold]
    plots::run_file $folder {filter_impulse} ss_cold impulse.txt
} -returnCodes error -match glob -result {no impulse.txt at ss_cold*}

test model-file-missing {a filter_impulse corner without the model's response fails} -body {
    set folder [file join $scratch unmodelled]
    file mkdir [file join $folder filter_impulse tt]
    plots::model_file $folder tt
} -returnCodes error -match glob -result {*no model/response.txt*}

puts "plots: the script end to end"
# Synthetic run folder
set run [file join $scratch run spec]
fir_wave [file join $run filter_impulse tt impulse.txt] {0.25 0.5 0.25}
fir_wave [file join $run filter_impulse ss_hot impulse.txt] {0.5 0.5}
fir_model [file join $run filter_impulse tt model response.txt] {0.25 0.5 0.25}
fir_model [file join $run filter_impulse ss_hot model response.txt] {0.5 0.5}
tone_wave [file join $run filter_thd tt tone.txt] 0.3 {{8 0.003}}
set output [file join $scratch output]
file mkdir $output

test script-plots {the script writes both plots at 640 by 400} -body {
    lassign [run_plots $run $output] status text
    list $status [png_size [file join $output response.png]] [png_size [file join $output spectrum.png]]
} -result {0 {640 400} {640 400}}

test script-progress {the script reports which file it read at each corner} -body {
    lassign [run_plots $run $output] status text
    list [regexp {tt transistors from filter_impulse/tt/impulse.txt} $text] \
         [regexp {tt model from filter_impulse/tt/model/response.txt} $text] \
         [regexp {ss_hot transistors} $text] [regexp {ss_hot model} $text]
} -result {1 1 1 1}

test script-missing-folder {a missing run folder exits non-zero} -body {
    run_plots [file join $scratch none] $output
} -match glob -result {1 {*run folder*is missing*}}

test script-garbled {a garbled impulse waveform exits non-zero} -body {
    set folder [file join $scratch garbled]
    file mkdir [file join $folder filter_impulse tt]
    file copy -force [file join $cases plots_garbled.txt] [file join $folder filter_impulse tt impulse.txt]
    run_plots $folder $output
} -match glob -result {1 {*does not parse*}}

test script-no-tone {a run without the tt tone exits non-zero and draws nothing} -body {
    set folder [file join $scratch toneless]
    fir_wave [file join $folder filter_impulse tt impulse.txt] {0.5 0.5}
    fir_model [file join $folder filter_impulse tt model response.txt] {0.5 0.5}
    set empty [file join $scratch empty_output]
    file mkdir $empty
    lassign [run_plots $folder $empty] status text
    list $status [string match {*no tone.txt at tt*} $text] [glob -nocomplain -directory $empty *.png]
} -result {1 1 {}}

test script-no-gnuplot {without gnuplot the script says so and exits non-zero} -body {
    set path $env(PATH)
    set env(PATH) [file join $scratch output]
    try {
        run_plots $run $output
    } finally {
        set env(PATH) $path
    }
} -match glob -result {1 {*gnuplot is missing*}}

test script-usage {no argument prints the usage} -body {
    run_plots
} -match glob -result {1 {usage:*}}

file delete -force $scratch
cleanupTests
