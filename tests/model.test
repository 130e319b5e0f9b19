# Real-number model tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model.tcl]

set cases [file join $here cases]
set committed [file join $root spice ladder_caps.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sawladder-model-[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# Read a whole file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a file under the scratch folder
proc write_scratch {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Parameter sets
proc with_opamp {values k args} {
    foreach {field value} $args {dict set values opamp $k $field $value}
    return $values
}

# Make every op-amp ideal and the network linear, with no skew
# Each switch keeps 1 ohm, so the twins settle within picoseconds.
proc ideal {values} {
    for {set k 1} {$k <= 5} {incr k} {
        set values [with_opamp $values $k gain 1e9 ugf 1e11 pole2 1e12 slew 1e14 cubic 0]
    }
    foreach name $parameters::twins {dict set values switch $name 1}
    dict set values nonlinear 0
    dict set values skew 0
    return $values
}

proc write_case {name values} {
    global scratch
    parameters::write [file join $scratch $name.txt] $values tests/model.test
}

# Capacitors on summing node k
# stay holds the integrating capacitor, pad, op-amp input and bridging branches, total adds
# one twin of every switched branch.
proc stay {values k} {
    set sum [expr {[dict get $values cap f$k] + [dict get $values cap p$k] + [dict get $values cap input]}]
    foreach {name row source kind key} $ladder::branches {
        if {$row == $k && $kind eq "coupling"} {set sum [expr {$sum + [dict get $values cap $name]}]}
    }
    return $sum
}

proc total {values k twin} {
    set sum [stay $values $k]
    foreach {name row source kind key} $ladder::branches {
        if {$row == $k && $kind ne "coupling"} {set sum [expr {$sum + [dict get $values cap $name.$twin]}]}
    }
    return $sum
}

# Network matrices of one twin set, signs as the synthesis wrote them
set signs [ladder::parse_caps $committed]
proc network {values twin} {
    global signs
    set integrating {}
    for {set k 1} {$k <= 5} {incr k} {lappend integrating [dict get $values cap f$k]}
    set terms {}
    foreach {name row source kind key} $ladder::branches {
        set value [dict get $values cap [expr {$kind eq "coupling" ? $name : "$name.$twin"}]]
        set sign [expr {[lindex [dict get $signs $name] 1] < 0 ? -1.0 : 1.0}]
        lappend terms [list $name $row $source $kind [expr {$sign * $value}]]
    }
    ladder::state_matrices $integrating $terms
}

# Magnitude of a record at a frequency
proc gain_at {samples frequency rate} {
    spectrum::magnitude $samples $frequency $rate
}

set plausible [parameters::read [file join $cases model_plausible.txt]]
set rate [expr {2.0 / [dict get $plausible period]}]
set window [dict get $plausible window1]

puts "model: parameters from the ladder's capacitor file"
test nominal-values {nominal capacitances and loop figures as the capacitor file gives them} -body {
    set nominal [parameters::nominal $committed]
    set cap [dict get $nominal cap]
    list [expr {abs([dict get $cap f1] / 0.9652e-12 - 1.0) < 1e-4}] \
         [expr {[dict get $cap in.a] == [dict get $cap in.b]}] \
         [expr {abs([dict get $cap e45.b] / 1.6836e-12 - 1.0) < 1e-4}] \
         [expr {abs([dict get $cap b35] / 0.2556e-12 - 1.0) < 1e-3}] \
         [expr {abs([dict get $cap p3] / 5.3672e-12 - 1.0) < 1e-4}] \
         [expr {abs([dict get $cap input] / 0.3e-12 - 1.0) < 1e-9}] \
         [dict get $nominal load 5 cload] [llength [dict keys $cap]]
} -result {1 1 1 1 1 1 1.970415e-12 37}

test nominal-every-branch {every capacitor agrees with the synthesis script's parser} -body {
    set cap [dict get [parameters::nominal $committed] cap]
    set misses {}
    dict for {name value} [dict get $signs] {
        foreach key [list $name $name.a $name.b] {
            if {[dict exists $cap $key] && abs([dict get $cap $key] / [lindex $value 0] - 1.0) > 1e-6} {
                lappend misses $key
            }
        }
    }
    return $misses
} -result {}

test nominal-missing {a missing capacitor file fails} -body {
    parameters::nominal [file join $cases model_none.spice]
} -returnCodes error -match glob -result {*missing*}

test nominal-garbled {a garbled capacitor file fails on its line} -body {
    parameters::nominal [file join $cases model_ladder_caps_garbled.spice]
} -returnCodes error -match glob -result {*line 6*}

test nominal-no-loads {a capacitor file without its loop loads fails} -body {
    set text [regsub -all -line {^\.param .*$} [read_text $committed] {}]
    parameters::nominal [write_scratch no_loads.spice $text]
} -returnCodes error -match glob -result {*no cint1*}

test nominal-no-input {a capacitor file without the op-amp input capacitance fails} -body {
    set text [string map {"op-amp input" "amplifier"} [read_text $committed]]
    parameters::nominal [write_scratch no_input.spice $text]
} -returnCodes error -match glob -result {*no op-amp input capacitance*}

puts "model: parameter files"
test read-plausible {the plausible set reads whole} -body {
    list [dict get $plausible period] [dict get $plausible substeps] [dict get $plausible hold2] \
        [dict get $plausible opamp 5 cubic] [llength [dict keys [dict get $plausible cap]]]
} -result {25e-9 16 5e-9 0.5 37}

test plausible-current {the plausible case holds the capacitor file's nominal values} -body {
    # Write the case again with model/parameters.tcl when the synthesis changes a capacitor.
    expr {[dict get $plausible cap] eq [dict get [parameters::nominal $committed] cap]}
} -result 1

test write-read {a written file reads back the same} -body {
    set path [write_case round_trip $plausible]
    set back [parameters::read $path]
    list [expr {$back eq $plausible}] [string match "*written by tests/model.test" [lindex [split [read_text $path] \n] 0]]
} -result {1 1}

test read-missing {a missing parameter file fails} -body {
    parameters::read [file join $cases model_none.txt]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a garbled number fails on its line} -body {
    parameters::read [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*line 3 window1: 11e-9x is not a number}

test read-unknown {an unknown capacitor fails on its line} -body {
    parameters::read [file join $cases model_unknown.txt]
} -returnCodes error -match glob -result {*line 3 names no capacitor of the model: in.c}

test read-duplicate {a repeated entry fails on its line} -body {
    parameters::read [file join $cases model_duplicate.txt]
} -returnCodes error -match glob -result {*line 4 repeats period}

test read-short {a missing entry fails} -body {
    parameters::read [file join $cases model_short.txt]
} -returnCodes error -match glob -result {*has no window1}

test read-headless {a file without its title line fails on line 1} -body {
    parameters::read [file join $cases model_headless.txt]
} -returnCodes error -match glob -result {*line 1 is not*}

test read-order {op-amp fields out of order fail on their line} -body {
    parameters::read [file join $cases model_order.txt]
} -returnCodes error -match glob -result {*line 2 has pole2 where ugf belongs}

test read-window {a window longer than the short half period fails} -body {
    parameters::read [write_case long_window [dict replace $plausible window2 12.6e-9]]
} -returnCodes error -match glob -result {*window2 12.6e-9 does not fit*}

# Drop one line of the plausible case
proc without {name pattern} {
    set text [regsub -all -line "^$pattern .*\n" [read_text [file join $::cases model_plausible.txt]] {}]
    write_scratch $name.txt $text
}

test read-no-window {a file without phase 2's window fails} -body {
    parameters::read [without no_window window2]
} -returnCodes error -match glob -result {*has no window2}

test read-no-hold {a file without phase 1's hold fails} -body {
    parameters::read [without no_hold hold1]
} -returnCodes error -match glob -result {*has no hold1}

test read-garbled-hold {a garbled hold fails on its line} -body {
    parameters::read [file join $cases model_hold_garbled.txt]
} -returnCodes error -match glob -result {*line 4 hold1: 5e-9s is not a number}

test read-repeated-hold {a repeated hold fails on its line} -body {
    parameters::read [file join $cases model_hold_repeated.txt]
} -returnCodes error -match glob -result {*line 5 repeats hold1}

# Replace one line of the plausible case
proc replaced {name pattern line} {
    set text [regsub -line "^$pattern .*\$" [read_text [file join $::cases model_plausible.txt]] $line]
    write_scratch $name.txt $text
}

test read-long-hold {a hold longer than its window fails} -body {
    parameters::read [replaced long_hold hold2 {hold2 12e-9}]
} -returnCodes error -match glob -result {*hold2 12e-9 is not shorter than window2 11.5e-9}

test read-whole-hold {a hold as long as its window fails} -body {
    parameters::read [replaced whole_hold hold1 {hold1 11.5e-9}]
} -returnCodes error -match glob -result {*hold1 11.5e-9 is not shorter than window1 11.5e-9}

test read-zero-hold {a hold of zero fails on its line} -body {
    parameters::read [replaced zero_hold hold1 {hold1 0}]
} -returnCodes error -match glob -result {*line * hold1: 0 is not positive}

test write-long-hold {writing a hold longer than its window fails} -body {
    write_case long_hold_written [dict replace $plausible hold1 12e-9]
} -returnCodes error -match glob -result {*hold1 12e-9 is not shorter than window1*}

test read-no-switch {a file without one branch's switch resistance fails} -body {
    parameters::read [without no_switch {switch e23}]
} -returnCodes error -match glob -result {*has no switch e23}

test read-no-sampler {a file without the sampler's capacitance fails} -body {
    parameters::read [without no_sampler sampler]
} -returnCodes error -match glob -result {*has no sampler}

test read-bad-switch {a switch resistance of zero fails on its line} -body {
    set text [regsub -line {^switch t5 .*$} [read_text [file join $cases model_plausible.txt]] {switch t5 0}]
    parameters::read [write_scratch zero_switch.txt $text]
} -returnCodes error -match glob -result {*line * switch t5: 0 is not positive}

test write-incomplete {writing a set without an entry fails} -body {
    write_case incomplete [dict remove $plausible skew]
} -returnCodes error -match glob -result {*has no skew}

test write-no-hold {writing a set without a hold fails} -body {
    write_case no_hold_written [dict remove $plausible hold2]
} -returnCodes error -match glob -result {*has no hold2}

puts "model: ideal op-amps against the synthesis script's H(z)"
test ideal-passband {within 0.01 dB of the quantised network from DC to 9 MHz} -body {
    set values [ideal $plausible]
    set result [model::impulse [write_case ideal $values] $scratch]
    set response [dict get $result response]
    set matrices [network $values a]
    set worst 0.0
    for {set i 0} {$i <= 36} {incr i} {
        set frequency [expr {9e6 * $i / 36}]
        set model [expr {[gain_at $response $frequency $rate] / $model::impulse_height}]
        set reference [ladder::cabs [lindex [ladder::state_response $matrices $frequency] 4]]
        set worst [expr {max($worst, abs(20.0 * log10($model / $reference)))}]
    }
    puts [format "model: worst passband error %.5f dB, f3db %.4f MHz" $worst [dict get $result figures f3db_mhz]]
    expr {$worst < 0.01}
} -result 1

puts "model: first-order settling of I2"
# I2 reads I1 and I3 delay-free and feeds no bridging branch, so with the others ideal its
# summing node decays as exp(-t beta 2 pi ugf) over the window, beta = f2 / total.
test settling-single-pole {the residue after the window matches exp(-window beta 2 pi ugf)} -body {
    set misses {}
    foreach ugf {1e8 2e8} {
        set values [with_opamp [ideal $plausible] 2 ugf $ugf pole2 1e13]
        set path [write_case settling_$ugf $values]
        set count 200
        set frequency [expr {$rate * 4.0 / 96.0}]
        model::simulate $path [list tone 0.3 $frequency $count] $scratch settling 1
        set trace [model::read_trace $scratch settling $count]
        set beta [expr {[dict get $values cap f2] / [total $values 2 a]}]
        set cross 0.0
        set square 0.0
        for {set n 100} {$n < $count} {incr n} {
            set before [lindex $trace [expr {$n - 1}] 1]
            set after [lindex $trace $n 1]
            set residue [expr {[lindex $trace $n 6] / $beta}]
            set start [expr {$before - $after + $residue}]
            set cross [expr {$cross + $residue * $start}]
            set square [expr {$square + $start * $start}]
        }
        set measured [expr {$cross / $square}]
        set expected [expr {exp(-$window * $beta * 2.0 * $pi * $ugf)}]
        puts [format "model: ugf %g, residue %.5f, formula %.5f" $ugf $measured $expected]
        if {abs($measured / $expected - 1.0) > 0.01} {lappend misses $ugf}
    }
    return $misses
} -result {}

puts "model: cubic static transfer of I5"
# With gain A and v = -(x + cubic x^3)/A on I5's summing node, the charge equation reads
#   (M0 + total/A) x - (M1 + stay/A) x z^-1 = g (1 + z^-1) u - (total - stay z^-1) cubic x^3 / A
# so a tone x5 = X cos(w n) injects X^3 cubic / (4 A) at 3w through the same network. The
# formula holds to first order in cubic, and sits about 0.4 % above the model at cubic 1.
test cubic-third-harmonic {the third harmonic matches the network's response to the cubic term} -body {
    set gain 100.0
    set cubic 1.0
    set values [with_opamp [ideal $plausible] 5 gain $gain ugf 1e9 pole2 1e11 slew 1e14 cubic $cubic]
    dict set values nonlinear 1
    set path [write_case cubic $values]
    set frequency [expr {$rate * 4.0 / 96.0}]
    set output [model::simulate $path [list tone 0.3 $frequency 672] $scratch cubic]
    set record [lrange $output 288 end]
    set amplitude [spectrum::tone_amplitude $record 16]
    set measured [expr {[spectrum::magnitude $record 48 384] / [spectrum::magnitude $record 16 384]}]

    # Load the network with each op-amp's finite gain
    lassign [network $values a] m0 m1 g
    for {set k 1} {$k <= 5} {incr k} {
        set a [dict get $values opamp $k gain]
        set i [expr {$k - 1}]
        lset m0 $i $i [expr {[lindex $m0 $i $i] + [total $values $k a] / $a}]
        lset m1 $i $i [expr {[lindex $m1 $i $i] + [stay $values $k] / $a}]
    }
    set theta [expr {2.0 * $pi * 3.0 * $frequency / $rate}]
    set size [expr {$cubic * $amplitude ** 3 / (4.0 * $gain)}]
    set b [lrepeat 5 {0.0 0.0}]
    lset b 4 [list [expr {$size * ([total $values 5 a] - [stay $values 5] * cos($theta))}] \
        [expr {$size * [stay $values 5] * sin($theta)}]]
    set third [ladder::cabs [lindex [ladder::solve_at $m0 $m1 $theta $b] 4]]
    set expected [expr {$third / $amplitude}]
    puts [format "model: third harmonic %.4e, formula %.4e" $measured $expected]
    expr {abs($measured / $expected - 1.0) < 0.01}
} -result 1

puts "model: double-sampling image"
proc image_of {name values} {
    global scratch
    dict get [model::tone [write_case $name $values] $scratch] figures image_ratio
}

test image-twin-equal {equal twins give no image} -body {
    set values [dict replace $plausible nonlinear 0]
    set image [image_of image_equal $values]
    puts [format "model: image with equal twins %.3e" $image]
    expr {$image < 1e-9}
} -result 1

test image-twin-doubling {a mismatch of I5's delayed twin gives an image that doubles with it} -body {
    set values [dict replace $plausible nonlinear 0]
    set images {}
    foreach mismatch {0.001 0.002} {
        set mismatched $values
        dict set mismatched cap e45.b [expr {[dict get $values cap e45.a] * (1.0 + $mismatch)}]
        lappend images [image_of image_$mismatch $mismatched]
    }
    lassign $images single double
    puts [format "model: image %.4e at 0.1 %%, %.4e at 0.2 %%" $single $double]
    list [expr {$single > 1e-5}] [expr {abs($double / $single - 2.0) < 0.06}]
} -result {1 1}

test image-skew-formula {with ideal op-amps a skew s gives pi fin s |H(fs/2 - fin)| / |H(fin)|} -body {
    # Sampling the phase-2 edges s late adds A w s cos(w t) on every other sample, half of
    # which lands at half the rate minus the tone and passes through the filter from there.
    set skew 10e-12
    set values [dict replace [ideal $plausible] skew $skew]
    set image [image_of skew_ideal $values]
    set matrices [network $values a]
    set frequency [expr {$rate * 4.0 / 96.0}]
    set tone [ladder::cabs [lindex [ladder::state_response $matrices $frequency] 4]]
    set folded [ladder::cabs [lindex [ladder::state_response $matrices [expr {$rate / 2.0 - $frequency}]] 4]]
    set expected [expr {$pi * $frequency * $skew * $folded / $tone}]
    puts [format "model: image %.4e at 10 ps, formula %.4e" $image $expected]
    expr {abs($image / $expected - 1.0) < 0.01}
} -result 1

test image-window-formula {with ideal op-amps but I2, unequal windows give the image of I2's alternating residue} -body {
    # I2's summing node keeps a residue v = beta k (x2(n-1) - x2(n)), k = e / (1 - e) and
    # e = exp(-window beta 2 pi ugf) on each phase. Half the difference of k alternates, so
    # a tone X2 at theta injects (total - stay z^-1) beta dk (e^-j theta - 1) X2 into I2's
    # charge equation at pi + theta, which the network carries to the output. The mean
    # residue, left out of the formula, moves the image by about its own size, under 0.1 %.
    set ugf 4.5e8
    set windows {11e-9 10e-9}
    set values [with_opamp [ideal $plausible] 2 ugf $ugf pole2 1e13]
    set frequency [expr {$rate * 4.0 / 96.0}]
    set theta [expr {2.0 * $pi * $frequency / $rate}]
    set beta [expr {[dict get $values cap f2] / [total $values 2 a]}]
    set matrices [network $values a]
    lassign $matrices m0 m1 g
    set x [ladder::state_response $matrices $frequency]
    set tone [ladder::cabs [lindex $x 4]]
    set misses {}
    foreach order [list $windows [lreverse $windows]] {
        lassign $order first second
        set image [image_of window_$first [dict replace $values window1 $first window2 $second]]
        set k {}
        foreach w $order {
            set e [expr {exp(-$w * $beta * 2.0 * $pi * $ugf)}]
            lappend k [expr {$e / (1.0 - $e)}]
        }
        set dk [expr {([lindex $k 0] - [lindex $k 1]) / 2.0}]

        # Inject the alternating residue at pi + theta
        lassign [lindex $x 1] xr xi
        set dr [expr {cos($theta) - 1.0}]
        set di [expr {-sin($theta)}]
        set vr [expr {$beta * $dk * ($xr * $dr - $xi * $di)}]
        set vi [expr {$beta * $dk * ($xr * $di + $xi * $dr)}]
        set phi [expr {$pi + $theta}]
        set ar [expr {[total $values 2 a] - [stay $values 2] * cos($phi)}]
        set ai [expr {[stay $values 2] * sin($phi)}]
        set b [lrepeat 5 {0.0 0.0}]
        lset b 1 [list [expr {$ar * $vr - $ai * $vi}] [expr {$ar * $vi + $ai * $vr}]]
        set folded [ladder::cabs [lindex [ladder::solve_at $m0 $m1 $phi $b] 4]]
        set expected [expr {$folded / $tone}]
        puts [format "model: windows %g and %g, image %.4e, formula %.4e" $first $second $image $expected]
        if {abs($image / $expected - 1.0) > 0.01} {lappend misses $order}
    }
    set equal [image_of window_equal [dict replace $values window1 11e-9 window2 11e-9]]
    puts [format "model: equal windows, image %.3e" $equal]
    list $misses [expr {$equal < 1e-9}]
} -result {{} 1}

test image-skew-doubling {a skew of the phase-2 edge gives an image that doubles with it} -body {
    # The stopband holds the image of input skew near 3e-7 at 10 ps.
    set values [dict replace $plausible nonlinear 0]
    set images {}
    foreach skew {10e-12 20e-12} {
        lappend images [image_of skew_$skew [dict replace $values skew $skew]]
    }
    lassign $images single double
    puts [format "model: image %.4e at 10 ps, %.4e at 20 ps" $single $double]
    list [expr {$single > 1e-8}] [expr {abs($double / $single - 2.0) < 0.06}]
} -result {1 1}

puts "model: the input's arrival and the input twins' freeze"
# With I1 alone slow, an input step that arrives m substeps before the input twins' freeze
# leaves I1's summing node a residue of d exp(-k m h) at the freeze and d exp(-k m h - k' H)
# at the window's end, H the hold, so equal steps of m give equal decrements of its
# logarithm. Counted from the window's start, or twice as long, they would not, nor would a
# residue that does not fall as the arrival lengthens.
proc arrival_values {holds} {
    global plausible
    set values [with_opamp [ideal $plausible] 1 ugf 2e8 pole2 1e13]
    dict set values nonlinear 1
    dict set values substeps 64
    set step [expr {[dict get $values window1] / 64.0}]
    foreach key {hold1 hold2} {dict set values $key [expr {$holds * $step}]}
    return $values
}

# Residue of I1's summing node at the end of the window where a step of 0.1 arrives
proc step_residue {values tag arrival} {
    global scratch
    set path [write_case $tag $values]
    set stimulus [list samples]
    for {set n 0} {$n < 12} {incr n} {lappend stimulus [expr {$n >= 10 ? 0.1 : 0.0}]}
    model::simulate $path $stimulus $scratch $tag 1 $arrival
    lindex [model::read_trace $scratch $tag 12] 10 5
}

test arrival-exponential {the summing node's residue falls by equal factors for equal steps of arrival} -body {
    set values [arrival_values 16]
    set step [expr {[dict get $values window1] / 64.0}]
    set residues {}
    foreach m {12 24 36} {
        lappend residues [step_residue $values arrival_$m [expr {$m * $step}]]
    }
    lassign $residues late middle early
    set first [expr {log($late / $middle)}]
    set second [expr {log($middle / $early)}]
    puts [format "model: residues %.4e %.4e %.4e, decrements %.4f %.4f" $late $middle $early $first $second]
    list [expr {$first > 0.1}] [expr {abs($second / $first - 1.0) < 0.01}]
} -result {1 1}

# The same step arriving 8 substeps before the freeze, with holds of 16 and 24 substeps,
# leaves residues whose logarithms differ by k' 8 h. Over the hold the summing node has lost
# the input twin, so k' / k = total / (total - C in.a) on I1, about 1.05. Counted from the
# window's end, the arrival would give k' - k, near zero.
test arrival-freeze {the arrival counts back from the freeze, and the node settles faster without the twin} -body {
    set step [expr {[dict get $plausible window1] / 64.0}]
    set residues {}
    foreach holds {8 16 24} {
        lappend residues [step_residue [arrival_values $holds] freeze_$holds [expr {8 * $step}]]
    }
    lassign $residues short middle long
    set per_hold [expr {log($middle / $long) / (8 * $step)}]
    set per_hold_short [expr {log($short / $middle) / (8 * $step)}]
    set early [step_residue [arrival_values 16] freeze_early [expr {16 * $step}]]
    set per_arrival [expr {log($middle / $early) / (8 * $step)}]
    set values [arrival_values 16]
    set total [total $values 1 a]
    set expected [expr {$total / ($total - [dict get $values cap in.a])}]
    puts [format "model: k' / k %.5f, formula %.5f, k' over both steps %.4e %.4e" \
        [expr {$per_hold / $per_arrival}] $expected $per_hold $per_hold_short]
    list [expr {abs($per_hold / $per_arrival / $expected - 1.0) < 0.005}] \
        [expr {abs($per_hold_short / $per_hold - 1.0) < 0.005}]
} -result {1 1}

test arrival-ideal {ideal op-amps give the same response whenever the input arrives} -body {
    set values [ideal $plausible]
    dict set values nonlinear 1
    set path [write_case arrival_ideal $values]
    set whole [dict get [model::impulse $path $scratch] response]
    set late [dict get [model::impulse $path $scratch 3e-9] response]
    set worst 0.0
    foreach a $whole b $late {set worst [expr {max($worst, abs($a - $b))}]}
    expr {$worst < 1e-6 * $model::impulse_height}
} -result 1

# The plausible network settles well within the 6.5 ns before the freeze, so a held input's
# charge is the same with a hold of one substep or of seven, and so is the DC gain.
test hold-dc-gain {with a held input the hold moves the impulse's DC gain by under 1e-5} -body {
    set step [expr {[dict get $plausible window1] / [dict get $plausible substeps]}]
    set gains {}
    foreach holds {1 7} {
        set hold [expr {$holds * $step}]
        set path [write_case hold_$holds [dict replace $plausible hold1 $hold hold2 $hold]]
        lappend gains [dict get [model::impulse $path $scratch] figures dc_gain]
    }
    lassign $gains short long
    puts [format "model: DC gain %.7f with one substep of hold, %.7f with seven" $short $long]
    list [expr {abs($short / $model::impulse_height - 1.0) < 0.01}] [expr {abs($long / $short - 1.0) < 1e-5}]
} -result {1 1}

test arrival-after-freeze {an arrival after the input twins' freeze is refused} -body {
    model::impulse [file join $cases model_plausible.txt] $scratch -1e-9
} -returnCodes error -match glob -result {*arrival of -1e-09 s, after the input twins' freeze*}

test arrival-at-freeze {an arrival under half a substep before the freeze is refused} -body {
    model::impulse [file join $cases model_plausible.txt] $scratch 0.2e-9
} -returnCodes error -match glob -result {*under half a substep before the input twins' freeze*}

puts "model: failed inputs"
test stimulus-no-arrival {the model refuses samples without their arrival} -body {
    set binary [model::compile $scratch]
    set stimulus [write_scratch no_arrival.stimulus "samples 1\n0.0\n"]
    set code [catch {exec vvp -n $binary +parameters=[file join $cases model_plausible.txt] \
        +stimulus=$stimulus +output=[file join $scratch no_arrival.samples] 2>@1} message]
    list $code [string match "*no sample count and arrival*" $message]
} -result {1 1}

test stimulus-negative-arrival {the model refuses a negative arrival} -body {
    set binary [model::compile $scratch]
    set stimulus [write_scratch negative.stimulus "samples 1 -1e-9\n0.0\n"]
    set code [catch {exec vvp -n $binary +parameters=[file join $cases model_plausible.txt] \
        +stimulus=$stimulus +output=[file join $scratch negative.samples] 2>@1} message]
    list $code [string match "*after the input twins' freeze*" $message]
} -result {1 1}

test arrival-linear {the linear model refuses an arrival before the freeze} -body {
    set values [ideal $plausible]
    model::impulse [write_case arrival_linear $values] $scratch 3e-9
} -returnCodes error -match glob -result {*needs the nonlinear model's substeps*}

test simulate-missing {a missing parameter file stops the run} -body {
    model::simulate [file join $cases model_none.txt] {samples 0.0} $scratch missing
} -returnCodes error -match glob -result {*missing*}

test model-short {the model itself refuses a file that lacks an entry} -body {
    set binary [model::compile $scratch]
    set stimulus [write_scratch short.stimulus "samples 1\n0.0\n"]
    set code [catch {exec vvp -n $binary +parameters=[file join $cases model_short.txt] \
        +stimulus=$stimulus +output=[file join $scratch short.samples] 2>@1} message]
    list $code [string match "*once each*" $message] [file exists [file join $scratch short.samples]]
} -result {1 1 0}

# Run the model itself on a parameter file
proc run_model {name parameters} {
    global scratch
    set binary [model::compile $scratch]
    set stimulus [write_scratch $name.stimulus "samples 1 1e-9\n0.0\n"]
    set code [catch {exec vvp -n $binary +parameters=$parameters \
        +stimulus=$stimulus +output=[file join $scratch $name.samples] 2>@1} message]
    list $code $message
}

test model-no-hold {the model itself refuses a file without a hold} -body {
    lassign [run_model no_hold [without model_no_hold hold2]] code message
    list $code [string match "*hold2*once each*" $message]
} -result {1 1}

test model-long-hold {the model itself refuses a hold longer than its window} -body {
    lassign [run_model long_hold [replaced model_long_hold hold2 {hold2 12e-9}]] code message
    list $code [string match "*no hold inside the window on phase 2*" $message]
} -result {1 1}

test model-short-hold {the nonlinear model refuses a hold under half a substep} -body {
    lassign [run_model short_hold [replaced model_short_hold hold1 {hold1 0.3e-9}]] code message
    list $code [string match "*hold1 3e-10 is under half a substep*" $message]
} -result {1 1}

test model-unknown {the model itself refuses an unknown capacitor} -body {
    set binary [model::compile $scratch]
    set stimulus [write_scratch unknown.stimulus "samples 1\n0.0\n"]
    set code [catch {exec vvp -n $binary +parameters=[file join $cases model_unknown.txt] \
        +stimulus=$stimulus +output=[file join $scratch unknown.samples] 2>@1} message]
    list $code [string match "*names no capacitor*" $message]
} -result {1 1}

test read-samples-short {an output cut short fails} -body {
    model::read_samples [write_scratch cut.samples "0 0.1\n1 0.2\n"] 3
} -returnCodes error -match glob -result {*holds 2 of 3 samples}

test read-samples-garbled {an unreadable output sample fails} -body {
    model::read_samples [write_scratch garbled.samples "0 0.1\n1 nan\n2 0.3\n"] 3
} -returnCodes error -match glob -result {*line 2 holds no number*}

puts "model: the command"
proc run_command {args} {
    global root
    set code [catch {exec tclsh [file join $root model run.tcl] {*}$args 2>@1} output]
    list $code $output
}

test command-missing {a missing parameter file exits non-zero} -body {
    lassign [run_command impulse [file join $cases model_none.txt] [file join $scratch command]] code output
    list $code [string match "*missing*" $output] [regexp {f3db_hz = } $output]
} -result {1 1 0}

test command-garbled {a garbled parameter file exits non-zero} -body {
    lassign [run_command tone [file join $cases model_garbled.txt] [file join $scratch command]] code output
    list $code [string match "*not a number*" $output] [regexp {image_ratio = } $output]
} -result {1 1 0}

test command-arrival-garbled {an arrival that is not a number exits non-zero} -body {
    lassign [run_command impulse [file join $cases model_plausible.txt] [file join $scratch command] soon] code output
    list $code [string match "*usage*" $output] [regexp {f3db_hz = } $output]
} -result {1 1 0}

test command-impulse {impulse prints the corner and writes 192 response samples} -body {
    set workdir [file join $scratch command]
    lassign [run_command impulse [file join $cases model_plausible.txt] $workdir] code output
    set lines [llength [split [string trim [read_text [file join $workdir response.txt]]] \n]]
    regexp -line {^f3db_hz = (\S+)$} $output -> f3db
    puts "model: plausible f3db_hz $f3db"
    list $code $lines [expr {abs($f3db / 10e6 - 1.0) < 0.02}]
} -result {0 192 1}

test command-tone {tone prints the image and THD and writes its samples} -body {
    set workdir [file join $scratch command]
    lassign [run_command tone [file join $cases model_plausible.txt] $workdir] code output
    set lines [llength [split [string trim [read_text [file join $workdir tone.txt]]] \n]]
    set image [regexp -line {^image_ratio = (\S+)$} $output -> image_ratio]
    set thd [regexp -line {^thd_dbc = (\S+)$} $output -> thd_dbc]
    puts "model: plausible image_ratio $image_ratio, thd_dbc $thd_dbc"
    list $code $lines $image $thd [expr {$thd_dbc < -55.0}]
} -result {0 672 1 1 1}

file delete -force $scratch
cleanupTests
