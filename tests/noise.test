# Noise estimate tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure noise.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]
set folder [makeDirectory noise_cases]

puts "noise: reading the synthesis files"
test loads-read {the fifteen loop loads read back} -body {
    set loads [noise::read_loads [file join $cases noise_loads.spice]]
    list [dict size $loads] [dict get $loads cint3] [dict get $loads cload5]
} -result {15 1.2e-12 2.4e-12}

test loads-missing-param {a file without cload5 fails} -body {
    set text [string map {".param cload5=2.4e-12" ""} [noise::read_text [file join $cases noise_loads.spice]]]
    noise::read_loads [makeFile $text short_loads.spice $folder]
} -returnCodes error -match glob -result {*no cload5*}

test loads-garbled {a value that is no number fails} -body {
    set text [string map {"csum2=3.1e-12" "csum2=3.1p?"} [noise::read_text [file join $cases noise_loads.spice]]]
    noise::read_loads [makeFile $text garbled_loads.spice $folder]
} -returnCodes error -match glob -result {*not a positive number*}

test loads-missing-file {a missing capacitor file fails} -body {
    noise::read_loads [file join $folder none.spice]
} -returnCodes error -match glob -result {*missing*}

test gains-read {gains, output gains, switched twins and capacitors read back} -body {
    set table [noise::read_gains [file join $cases noise_gains.txt]]
    list [dict get $table gains 3] [dict get $table outputs 4] [dict get $table switched 3] \
        [dict get $table betas 3] [dict get $table integrating 2] [llength [dict get $table capacitors]]
} -result {2.0 0.4 4e-12 0.125 2e-12 2}

test gains-garbled {an unknown line fails} -body {
    set path [makeFile "gain 1 0.5\nweight 2 1.0\n" garbled_gains.txt $folder]
    noise::read_gains $path
} -returnCodes error -match glob -result {*line 2 does not parse*}

test gains-incomplete {a table without integrator 5 fails} -body {
    set text [string map {"gain 5 0.25" ""} [noise::read_text [file join $cases noise_gains.txt]]]
    noise::read_gains [makeFile $text four_gains.txt $folder]
} -returnCodes error -match glob -result {*gain for every integrator*}

test gains-old-format {a table with state gains only fails} -body {
    set path [makeFile "gain 1 1\ngain 2 1\ngain 3 1\ngain 4 1\ngain 5 1\ncapacitor in 1 1e-12 1e11\n" old_gains.txt $folder]
    noise::read_gains $path
} -returnCodes error -match glob -result {*output for every integrator*}

test gains-no-switched {a table without switched 3 fails} -body {
    set text [string map {"switched 3 4e-12" ""} [noise::read_text [file join $cases noise_gains.txt]]]
    noise::read_gains [makeFile $text unswitched_gains.txt $folder]
} -returnCodes error -match glob -result {*switched for every integrator*}

test gains-garbled-beta {a feedback factor that is no number fails} -body {
    set text [string map {"beta 2 0.25" "beta 2 0.25x"} [noise::read_text [file join $cases noise_gains.txt]]]
    noise::read_gains [makeFile $text garbled_beta.txt $folder]
} -returnCodes error -match glob -result {*line 17 does not parse*}

test gains-beta-range {a feedback factor above 1 fails} -body {
    set text [string map {"beta 4 0.25" "beta 4 4.0"} [noise::read_text [file join $cases noise_gains.txt]]]
    noise::read_gains [makeFile $text large_beta.txt $folder]
} -returnCodes error -match glob -result {*out of range*}

test gains-repeated {a repeated output gain fails} -body {
    set text [string map {"output 2 0.2" "output 2 0.2\noutput 2 0.3"} [noise::read_text [file join $cases noise_gains.txt]]]
    noise::read_gains [makeFile $text repeated_gains.txt $folder]
} -returnCodes error -match glob -result {*repeats output 2*}

puts "noise: parsing a run"
test run-parse {the total is squared into a variance} -body {
    set run [noise::parse_run "input_cm = 3.01e-01\noutput_cm = 2.99e-01\nonoise_total = 2.000000e-04\n"]
    list [dict get $run input_cm] [expr {abs([dict get $run variance] - 4e-8) < 1e-20}]
} -result {3.01e-01 1}

test run-missing {a run without its total fails} -body {
    noise::parse_run "input_cm = 0.3\noutput_cm = 0.3\n"
} -returnCodes error -match glob -result {*no onoise_total*}

puts "noise: adding up"
test add-weights {each op-amp weight is G' plus (Csw beta/Cf)^2 G} -body {
    set table [noise::read_gains [file join $cases noise_gains.txt]]
    set expected [list \
        [expr {0.1 + (2e-12 * 0.25 / 1e-12) ** 2 * 0.5}] \
        [expr {0.2 + (2e-12 * 0.25 / 2e-12) ** 2 * 1.0}] \
        [expr {0.3 + (4e-12 * 0.125 / 1e-12) ** 2 * 2.0}] \
        [expr {0.4 + (2e-12 * 0.25 / 2e-12) ** 2 * 1.0}] \
        [expr {0.05 + (2e-12 * 0.25 / 1e-12) ** 2 * 0.25}]]
    set weights [dict get [noise::output_noise $table {1e-8 1e-8 1e-8 1e-8 1e-8} 300.0] weights]
    list [lmap weight $weights value $expected {expr {abs($weight / $value - 1.0) < 1e-9}}] \
        [lmap weight $weights {format %.4f $weight}]
} -result {{1 1 1 1 1} {0.2250 0.2625 0.8000 0.4625 0.1125}}

test add-known {op-amp and kT/C parts against hand sums} -body {
    set table [noise::read_gains [file join $cases noise_gains.txt]]
    set result [noise::output_noise $table {1e-8 2e-8 3e-8 4e-8 5e-8} 300.0]
    set opamp [expr {1e-8 * 0.225 + 2e-8 * 0.2625 + 3e-8 * 0.8 + 4e-8 * 0.4625 + 5e-8 * 0.1125}]
    set ktc [expr {4.0 * 1.380649e-23 * 300.0 * (1e11 * 0.5 + 4e11 * 0.25)}]
    list [expr {abs([dict get $result opamp] / $opamp - 1.0) < 1e-9}] \
         [expr {abs([dict get $result ktc] / $ktc - 1.0) < 1e-9}]
} -result {1 1}

test add-order {swapping two op-amp variances moves the sum by their weights} -body {
    set table [noise::read_gains [file join $cases noise_gains.txt]]
    set forward [dict get [noise::output_noise $table {1e-8 0 0 0 4e-8} 300.0] opamp]
    set backward [dict get [noise::output_noise $table {4e-8 0 0 0 1e-8} 300.0] opamp]
    list [expr {abs($forward - 0.675e-8) < 1e-20}] [expr {abs($backward - 1.0125e-8) < 1e-20}]
} -result {1 1}

test add-short {four variances fail} -body {
    set table [noise::read_gains [file join $cases noise_gains.txt]]
    noise::output_noise $table {1e-8 1e-8 1e-8 1e-8} 300.0
} -returnCodes error -match glob -result {*five*}

test snr-known {0.3 V peak over 4.5e-7 V2 is 50 dB} -body {
    expr {abs([noise::snr_db 0.3 4.5e-7] - 50.0) < 1e-9}
} -result 1

test snr-zero {no noise fails} -body {
    noise::snr_db 0.3 0.0
} -returnCodes error -match glob -result {*positive*}

puts "noise: folding a spectrum"
# One-pole source
# A white density S0 (V2/Hz) through a pole at fp has a variance S0 fp (atan(fb/fp) - atan(fa/fp))
# from fa to fb, which tends to S0 pi fp/2. The grid is the bench's, 20 points a decade from
# 1 kHz to 20 GHz, and densities are in V/sqrt(Hz) as ngspice prints them. Trapezoids on
# this grid read about 0.2 % high.
proc one_pole {density pole} {
    set frequencies {}
    set densities {}
    for {set n 0} {$n <= 146} {incr n} {
        set frequency [expr {1e3 * 10.0 ** ($n / 20.0)}]
        lappend frequencies $frequency
        lappend densities [expr {sqrt($density / (1.0 + ($frequency / $pole) ** 2))}]
    }
    return [list $frequencies $densities]
}
proc one_pole_variance {density pole} {
    expr {$density * $pole * (atan(1e3 * 10.0 ** 7.3 / $pole) - atan(1e3 / $pole))}
}

test fold-one-pole {a one-pole source folds to S0 pi fp/2 over 40 MHz} -body {
    lassign [one_pole 1e-16 200e6] frequencies densities
    set folded [noise::fold $frequencies $densities 80e6]
    set half_pi [expr {1e-16 * acos(-1.0) * 200e6 / 2.0}]
    list [expr {abs([dict get $folded variance] / [one_pole_variance 1e-16 200e6] - 1.0) < 0.005}] \
         [expr {abs([dict get $folded variance] / $half_pi - 1.0) < 0.01}] \
         [expr {abs([dict get $folded density] / ($half_pi / 40e6) - 1.0) < 0.01}]
} -result {1 1 1}

test fold-in-band {a quarter of the folded variance lies in 0 to 10 MHz} -body {
    lassign [one_pole 1e-16 200e6] frequencies densities
    set folded [noise::fold $frequencies $densities 80e6]
    set in_band [expr {[dict get $folded density] * 10e6}]
    expr {abs($in_band / (1e-16 * acos(-1.0) * 200e6 / 8.0) - 1.0) < 0.01}
} -result 1

test fold-narrow {a source narrower than fs/2 keeps its variance} -body {
    lassign [one_pole 4e-16 1e6] frequencies densities
    set folded [noise::fold $frequencies $densities 80e6]
    expr {abs([dict get $folded variance] / [one_pole_variance 4e-16 1e6] - 1.0) < 0.005}
} -result 1

test fold-order {doubling the pole doubles the folded density, either way round} -body {
    lassign [one_pole 1e-16 100e6] frequencies densities
    set low [dict get [noise::fold $frequencies $densities 80e6] density]
    lassign [one_pole 1e-16 200e6] frequencies densities
    set high [dict get [noise::fold $frequencies $densities 80e6] density]
    list [expr {abs($high / $low - 2.0) < 0.01}] [expr {abs($low / $high - 0.5) < 0.005}]
} -result {1 1}

test fold-rate {a doubled sampling rate halves the folded density} -body {
    lassign [one_pole 1e-16 200e6] frequencies densities
    set slow [dict get [noise::fold $frequencies $densities 80e6] density]
    set fast [dict get [noise::fold $frequencies $densities 160e6] density]
    expr {abs($slow / $fast - 2.0) < 1e-9}
} -result 1

test fold-flat-top {a spectrum still flat at its last point fails} -body {
    lassign [one_pole 1e-16 200e9] frequencies densities
    noise::fold $frequencies $densities 80e6
} -returnCodes error -match glob -result {*not fallen off*}

test fold-short {a spectrum that stops below fs/2 fails} -body {
    lassign [one_pole 1e-16 1e6] frequencies densities
    noise::fold [lrange $frequencies 0 80] [lrange $densities 0 80] 80e6
} -returnCodes error -match glob -result {*below half the sampling rate*}

test fold-garbled {a density that is no number fails} -body {
    lassign [one_pole 1e-16 200e6] frequencies densities
    noise::fold $frequencies [lreplace $densities 10 10 nan?] 80e6
} -returnCodes error -match glob -result {*no density*}

test fold-unequal {a density list shorter than its frequencies fails} -body {
    lassign [one_pole 1e-16 200e6] frequencies densities
    noise::fold $frequencies [lrange $densities 1 end] 80e6
} -returnCodes error -match glob -result {*147 frequencies and 146 densities*}

test fold-backwards {frequencies that fall fail} -body {
    noise::fold {1e3 1e9 1e8 1e10} {1e-8 1e-8 1e-8 1e-12} 80e6
} -returnCodes error -match glob -result {*do not rise*}

test fold-empty {an empty spectrum fails} -body {
    noise::fold {} {} 80e6
} -returnCodes error -match glob -result {*fewer than two*}

test spectrum-read {a wrdata spectrum reads back} -body {
    set path [makeFile "1.000000e+03 2.0e-08\n1.122018e+03 1.9e-08\n" spectrum.txt $folder]
    noise::read_spectrum $path
} -result {{1.000000e+03 1.122018e+03} {2.0e-08 1.9e-08}}

test spectrum-garbled {a garbled spectrum line fails} -body {
    set path [makeFile "1.000000e+03 2.0e-08\n1.122018e+03\n" cut_spectrum.txt $folder]
    noise::read_spectrum $path
} -returnCodes error -match glob -result {*line 2 does not parse*}

test spectrum-missing {a missing spectrum file fails} -body {
    noise::read_spectrum [file join $folder no_spectrum.txt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
