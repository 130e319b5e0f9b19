# Ladder synthesis tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root synthesis ladder.tcl]

# Regenerate into a scratch folder
puts "synthesis: regenerating the capacitor and noise files"
set scratch [file join [temporaryDirectory] synthesis-[pid]]
file mkdir $scratch
set synthesis [ladder::generate $scratch]
set polynomials [dict get $synthesis polynomials]
set design [dict get $synthesis design]

proc loss_db {w} {
    global polynomials
    expr {-20.0*log10([ladder::prototype_gain $polynomials $w])}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Independent figures of the prototype
# The nome q = exp(-pi K'/K) and k = (theta2/theta3)^2 follow Handbook of
# Mathematical Functions (Abramowitz and Stegun), Chapter 16, Jacobian Elliptic
# Functions and Theta Functions. The degree equation of the elliptic approximation,
# q1 = q^n, and the reciprocity of the elliptic rational function,
# R(1/(k w)) = 1/(k1 R(w)), follow Lecture Notes on Elliptic Filter Design
# (Orfanidis), the sections on the degree equation and on elliptic rational functions.
proc nome_modulus {q} {
    set theta2 0.0
    set theta3 1.0
    for {set n 0} {$n < 12} {incr n} {
        set theta2 [expr {$theta2 + 2.0*$q**(($n + 0.5)**2)}]
        if {$n > 0} {set theta3 [expr {$theta3 + 2.0*$q**($n*$n)}]}
    }
    expr {($theta2/$theta3)**2}
}

proc nome {k} {
    set kp [expr {sqrt(1.0 - $k*$k)}]
    expr {exp(-acos(-1.0)*[ladder::complete_k $kp]/[ladder::complete_k $k])}
}

puts "synthesis: prototype against the degree equation"
test nome-round-trip {the theta series returns the modulus it started from} -body {
    set k [dict get $design k]
    expr {abs([nome_modulus [nome $k]] - $k) < 1e-12}
} -result 1

test degree-equation {k1 from the nome matches the script's k1} -body {
    set k1 [nome_modulus [expr {[nome [dict get $design k]]**5}]]
    expr {abs($k1/[dict get $design k1] - 1.0) < 1e-9}
} -result 1

test stopband-minimum {the stopband minimum equals 10 log(1 + eps^2/k1^2)} -body {
    set k1 [nome_modulus [expr {[nome [dict get $design k]]**5}]]
    set eps [dict get $design eps]
    set expected [expr {10.0*log10(1.0 + ($eps/$k1)**2)}]
    set edge [expr {1.0/[dict get $design k]}]
    set minimum 1e9
    for {set i 0} {$i <= 20000} {incr i} {
        set w [expr {$edge*(1.0 + 9.0*$i/20000)}]
        set minimum [expr {min($minimum, [loss_db $w])}]
    }
    list [expr {abs($expected - 40.0) < 0.001}] [expr {abs($minimum - $expected) < 0.002}]
} -result {1 1}

test passband-ripple {the passband loss swings between 0 and 0.2 dB} -body {
    set largest 0.0
    set smallest 1e9
    for {set i 0} {$i <= 20000} {incr i} {
        set loss [loss_db [expr {$i/20000.0}]]
        set largest [expr {max($largest, $loss)}]
        set smallest [expr {min($smallest, $loss)}]
    }
    list [expr {abs($largest - 0.2) < 0.0005}] [expr {abs($smallest) < 1e-9}]
} -result {1 1}

test reciprocity {R(1/(k w)) = 1/(k1 R(w)) across the passband} -body {
    set k [dict get $design k]
    set k1 [nome_modulus [expr {[nome $k]**5}]]
    set eps [dict get $design eps]
    set worst 0.0
    foreach w {0.1 0.25 0.4 0.55 0.7 0.85 0.95} {
        set r [expr {sqrt(10.0**([loss_db $w]/10.0) - 1.0)/$eps}]
        set mirror [expr {sqrt(10.0**([loss_db [expr {1.0/($k*$w)}]]/10.0) - 1.0)/$eps}]
        set worst [expr {max($worst, abs($mirror*$k1*$r - 1.0))}]
    }
    expr {$worst < 1e-6}
} -result 1

test zeros-null {the response vanishes at both transmission zeros} -body {
    lmap zero [dict get $design zeros] {expr {[ladder::prototype_gain $polynomials $zero] < 1e-9}}
} -result {1 1}

puts "synthesis: prewarped response against the plan's figures"
test prewarped-corner {-3 dB at 10 MHz after the bilinear transform} -body {
    expr {abs(-20.0*log10([ladder::reference_gain $synthesis 10e6]) - 10.0*log10(2.0)) < 1e-6}
} -result 1

test prewarped-figures {loss at 9, 12.5 and 13 MHz} -body {
    lmap {frequency expected tolerance} {9e6 0.04 0.01 12.5e6 45.0 0.6 13e6 46.0 0.6} {
        expr {abs(-20.0*log10([ladder::reference_gain $synthesis $frequency]) - $expected) < $tolerance}
    }
} -result {1 1 1}

test prewarped-zeros {zeros at 12.7 and 17.1 MHz after the transform} -body {
    set scale [dict get $synthesis frequency_scale]
    lmap zero [lsort -real [dict get $design zeros]] expected {12.7 17.1} {
        expr {abs(atan($zero*$scale)*80.0/acos(-1.0) - $expected) < 0.05}
    }
} -result {1 1}

test ladder-positive {every element of the ladder is positive and the load is 1} -body {
    set elements [dict get $synthesis prototype]
    set positive 1
    foreach name {C1 C2 C3 C4 C5 L2 L4} {
        if {[dict get $elements $name] <= 0.0} {set positive 0}
    }
    list $positive [expr {abs([dict get $elements load] - 1.0) < 1e-6}]
} -result {1 1}

test ladder-response {the ladder's own nodal response equals the elliptic S21} -body {
    # Solve the three node equations of the resistively terminated ladder
    dict with synthesis prototype {}
    set worst 0.0
    foreach w {0.2 0.6 0.9 1.0 1.1 1.3 1.6 2.5} {
        set s [list 0.0 $w]
        set y1 [list 1.0 [expr {$w*($C1 + $C2) - 1.0/($w*$L2)}]]
        set y12 [list 0.0 [expr {-($w*$C2 - 1.0/($w*$L2))}]]
        set y3 [list 0.0 [expr {$w*($C2 + $C3 + $C4) - 1.0/($w*$L2) - 1.0/($w*$L4)}]]
        set y34 [list 0.0 [expr {-($w*$C4 - 1.0/($w*$L4))}]]
        set y5 [list 1.0 [expr {$w*($C4 + $C5) - 1.0/($w*$L4)}]]
        set matrix [list \
            [list [lindex $y1 0] [expr {-[lindex $y1 1]}] [lindex $y12 0] [expr {-[lindex $y12 1]}] 0.0 0.0] \
            [list [lindex $y1 1] [lindex $y1 0] [lindex $y12 1] [lindex $y12 0] 0.0 0.0] \
            [list [lindex $y12 0] [expr {-[lindex $y12 1]}] [lindex $y3 0] [expr {-[lindex $y3 1]}] [lindex $y34 0] [expr {-[lindex $y34 1]}]] \
            [list [lindex $y12 1] [lindex $y12 0] [lindex $y3 1] [lindex $y3 0] [lindex $y34 1] [lindex $y34 0]] \
            [list 0.0 0.0 [lindex $y34 0] [expr {-[lindex $y34 1]}] [lindex $y5 0] [expr {-[lindex $y5 1]}]] \
            [list 0.0 0.0 [lindex $y34 1] [lindex $y34 0] [lindex $y5 1] [lindex $y5 0]]]
        set v [math::linearalgebra::solveGauss $matrix {1.0 0.0 0.0 0.0 0.0 0.0}]
        set gain [expr {2.0*hypot([lindex $v 4], [lindex $v 5])}]
        set worst [expr {max($worst, abs($gain - [ladder::prototype_gain $polynomials $w]))}]
    }
    expr {$worst < 1e-9}
} -result 1

# Realised network from the committed file
puts "synthesis: parsing spice/ladder_caps.spice"
set committed [file join $root spice ladder_caps.spice]
set caps [ladder::parse_caps $committed]
set realised [ladder::realised_matrices $caps]

proc realised_db {frequency} {
    global realised
    set value [lindex [ladder::state_response $realised $frequency] 4]
    expr {20.0*log10([ladder::cabs $value])}
}

puts "synthesis: quantised network against the bilinear prototype"
test quantised-passband {within 0.01 dB from 0 to 10 MHz} -body {
    set worst 0.0
    for {set i 0} {$i <= 200} {incr i} {
        set frequency [expr {10e6*$i/200}]
        set ideal [expr {20.0*log10([ladder::reference_gain $synthesis $frequency])}]
        set worst [expr {max($worst, abs([realised_db $frequency] - $ideal))}]
    }
    puts [format "synthesis: passband error %.5f dB" $worst]
    expr {$worst < 0.01}
} -result 1

test quantised-stopband {within 0.2 dB above 10 MHz down to 50 dB} -body {
    set worst 0.0
    set checked 0
    for {set i 1} {$i <= 600} {incr i} {
        set frequency [expr {10e6 + 30e6*$i/600}]
        set ideal [expr {20.0*log10([ladder::reference_gain $synthesis $frequency])}]
        if {$ideal < -50.0} continue
        incr checked
        set worst [expr {max($worst, abs([realised_db $frequency] - $ideal))}]
    }
    puts [format "synthesis: stopband error %.5f dB at %d frequencies" $worst $checked]
    list [expr {$checked > 100}] [expr {$worst < 0.2}]
} -result {1 1}

test quantised-dc {unit DC gain from vin to the output within 0.01 dB} -body {
    expr {abs([realised_db 0.0]) < 0.01}
} -result 1

test coefficients {every realised coefficient within 0.1 % of ideal, sign included} -body {
    set integrating [dict get $synthesis scaled integrating]
    set misses {}
    foreach term [dict get $synthesis scaled terms] {
        lassign $term name row source kind coefficient
        set ideal [expr {$coefficient/[lindex $integrating [expr {$row - 1}]]}]
        lassign [dict get $caps $name] value printed
        set sign [expr {$printed < 0 ? -1.0 : 1.0}]
        set actual [expr {$sign*$value/[lindex [dict get $caps f$row] 0]}]
        if {abs($actual/$ideal - 1.0) > 0.001} {lappend misses $name}
    }
    return $misses
} -result {}

test coefficients-corners {coefficients stay within 0.1 % at the capacitor corners} -body {
    # The perimeter term does not follow cap_carea, so fractional plates drift against units.
    set integrating [dict get $synthesis scaled integrating]
    set misses {}
    foreach carea {1.35e-15 1.65e-15} {
        set corner [ladder::parse_caps $committed $carea]
        foreach term [dict get $synthesis scaled terms] {
            lassign $term name row source kind coefficient
            set ideal [expr {abs($coefficient)/[lindex $integrating [expr {$row - 1}]]}]
            set actual [expr {[lindex [dict get $corner $name] 0]/[lindex [dict get $corner f$row] 0]}]
            if {abs($actual/$ideal - 1.0) > 0.001} {lappend misses $carea/$name}
        }
    }
    return $misses
} -result {}

test ngspice-values {ngspice's cap_cmim agrees with the parsed capacitance} -body {
    # Measure every capacitor by its AC current at 1 MHz, bottom plate and vss grounded
    # The 25 capacitors and the 22 named twins of the 11 double-sampled branches make 47.
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [file join $scratch capacitors.cir]
    set channel [open $deck w]
    puts $channel "* capacitor values"
    puts $channel ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
    puts $channel ".include $committed"
    set names [lsort [dict keys $caps]]
    foreach name $names {
        if {[lindex [dict get $caps $name] 0] == 0.0} continue
        puts $channel "v$name a$name 0 dc 0 ac 1"
        puts $channel "x$name a$name 0 0 cap_$name"
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 1e6 1e6"
    foreach name $names {
        if {[lindex [dict get $caps $name] 0] == 0.0} continue
        puts $channel "let c_$name = abs(i(v$name))/(2*pi*1e6)"
        puts $channel "echo value $name \$&c_$name"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set misses {}
    set count 0
    foreach name $names {
        if {[lindex [dict get $caps $name] 0] == 0.0} continue
        if {![regexp "value $name (\\S+)" $output -> value]} {
            lappend misses $name/missing
            continue
        }
        incr count
        if {abs($value/[lindex [dict get $caps $name] 0] - 1.0) > 1e-5} {lappend misses $name}
    }
    list $count $misses
} -result {47 {}}

test equal-peaks {every integrator's peak over 0 to fs/2 equals the output's} -body {
    set peaks [lrepeat 5 0.0]
    for {set i 0} {$i <= 2000} {incr i} {
        set k 0
        foreach value [ladder::state_response $realised [expr {40e6*$i/2000}]] {
            lset peaks $k [expr {max([lindex $peaks $k], [ladder::cabs $value])}]
            incr k
        }
    }
    set output [lindex $peaks 4]
    lmap peak $peaks {expr {abs($peak/$output - 1.0) < 0.005}}
} -result {1 1 1 1 1}

test plate-sizes {every plate is at least 2 um and at most a unit} -body {
    set sizes {}
    foreach line [split [read_file $committed] \n] {
        if {[regexp {cap_cmim w=([0-9.]+)u l=([0-9.]+)u} $line -> w l]} {
            if {$w < 2.0 || $l < 2.0 || $w > 13.0 || $l > 13.0} {lappend sizes $line}
        }
    }
    return $sizes
} -result {}

test unit-value {a 13 um unit is 255.58 fF with the kit's perimeter term} -body {
    expr {abs([ladder::unit_capacitance] - 255.58e-15) < 0.01e-15}
} -result 1

test ktc-budget {the kT/C estimate from noise_gains.txt is within 1.0e-7 V2} -body {
    set gains {}
    set variance 0.0
    set count 0
    set kt [expr {1.380649e-23*398.15}]
    foreach line [split [read_file [file join $root synthesis noise_gains.txt]] \n] {
        if {[regexp {^gain (\d) (\S+)$} $line -> k value]} {dict set gains $k $value}
    }
    foreach line [split [read_file [file join $root synthesis noise_gains.txt]] \n] {
        if {[regexp {^capacitor (\w+) (\d) (\S+) (\S+)$} $line -> name k c factor]} {
            set variance [expr {$variance + 4.0*$kt*$factor*[dict get $gains $k]}]
            incr count
        }
    }
    puts [format "synthesis: kT/C estimate %.3e V2 from %d capacitors" $variance $count]
    list [dict size $gains] $count [expr {$variance <= 1.0e-7}] \
        [expr {abs($variance/[dict get $synthesis ktc_estimate] - 1.0) < 0.01}]
} -result {5 11 1 1}

test loads {every op-amp load is listed and the heaviest is I2's} -body {
    set loads {}
    foreach line [split [read_file $committed] \n] {
        if {[regexp {^\.param cload(\d)=(\S+)$} $line -> k value]} {dict set loads $k $value}
    }
    puts "synthesis: loads $loads"
    set heaviest [lindex [lsort -real -decreasing -stride 2 -index 1 $loads] 0]
    list [dict size $loads] $heaviest
} -result {5 2}

test feedback-factors {every feedback factor lies between 0.2 and 0.3} -body {
    set text [read_file $committed]
    set factors [regexp -all -inline {feedback factor ([0-9.]+)} $text]
    set result {}
    foreach {match value} $factors {lappend result [expr {$value > 0.2 && $value <= 0.3}]}
    return $result
} -result {1 1 1 1 1}

puts "synthesis: committed files against a fresh run"
test caps-current {spice/ladder_caps.spice is what the script writes} -body {
    expr {[read_file $committed] eq [read_file [file join $scratch spice ladder_caps.spice]]}
} -result 1

test noise-current {synthesis/noise_gains.txt is what the script writes} -body {
    expr {[read_file [file join $root synthesis noise_gains.txt]] eq
          [read_file [file join $scratch synthesis noise_gains.txt]]}
} -result 1

puts "synthesis: parser on bad input"
test parse-missing {a missing file fails} -body {
    ladder::parse_caps [file join $here cases no_such_caps.spice]
} -returnCodes error -match glob -result {*no such file*}

test parse-garbled {a garbled line fails} -body {
    ladder::parse_caps [file join $here cases ladder_caps_garbled.spice]
} -returnCodes error -match glob -result {*not understood*}

test parse-no-branch {a file without one branch fails} -body {
    ladder::parse_caps [file join $here cases ladder_caps_short.spice]
} -returnCodes error -match glob -result {*has no cap_*}

test parse-no-header {a file without the generator line fails} -body {
    ladder::parse_caps [file join $here cases ladder_caps_headless.spice]
} -returnCodes error -match glob -result {*generator line*}

puts "synthesis: noise gain integration"
# A flat response at the output gives 10 MHz over 40 MHz, and nothing elsewhere.
set identity {}
for {set k 0} {$k < 5} {incr k} {
    set row [lrepeat 5 0.0]
    lset row $k 1.0
    lappend identity $row
}
set zero [lrepeat 5 [lrepeat 5 0.0]]

test noise-flat {a flat unit response gives 0.25 at the output only} -body {
    lmap gain [ladder::noise_gains [list $identity $zero {0 0 0 0 0}] {1 1 1 1 1}] {
        format %.6f $gain
    }
} -result {0.000000 0.000000 0.000000 0.000000 0.250000}

test noise-one-pole {a one-pole output stage against the closed form} -body {
    set a 0.6
    set m1 $zero
    lset m1 4 4 $a
    set gain [lindex [ladder::noise_gains [list $identity $m1 {0 0 0 0 0}] {1 1 1 1 1}] 4]
    # Integral of 1/(1 - 2a cos(theta) + a^2) from 0 to pi/4, over pi
    set theta [expr {acos(-1.0)/4.0}]
    set expected [expr {2.0/(1.0 - $a*$a)*atan((1.0 + $a)/(1.0 - $a)*tan($theta/2.0))/acos(-1.0)}]
    expr {abs($gain/$expected - 1.0) < 1e-6}
} -result 1

puts "synthesis: output noise gain integration"
# Integral of 1/(1 - 2a cos(theta) + a^2) from 0 to pi/4, over pi
proc pole_integral {a} {
    set theta [expr {acos(-1.0)/4.0}]
    expr {2.0/(1.0 - $a*$a)*atan((1.0 + $a)/(1.0 - $a)*tan($theta/2.0))/acos(-1.0)}
}

test output-termination {a terminated output stage shapes its own noise by a(1 - 1/z)/(1 - a/z)} -body {
    # The self twin c reads the disturbance, so (1 + c) x = x/z - c e and y = x + e.
    set c 0.5
    set a [expr {1.0/(1.0 + $c)}]
    set m0 $identity
    lset m0 4 4 [expr {1.0 + $c}]
    set m1 $zero
    lset m1 4 4 1.0
    set gains [ladder::output_gains [list $m0 $m1 {0 0 0 0 0}] {1 1 1 1 1}]
    set expected [expr {$a/4.0 - $a*(1.0 - $a)**2*[pole_integral $a]}]
    puts [format "synthesis: termination output gain %.6f, closed form %.6f" [lindex $gains 4] $expected]
    list [lmap gain [lrange $gains 0 3] {expr {abs($gain) < 1e-15}}] \
        [expr {abs([lindex $gains 4]/$expected - 1.0) < 1e-6}]
} -result {{1 1 1 1} 1}

# A source row with Cf = 1 whose charge is dropped each sample (M1 = 0) reads its own
# output one sample late, so its output carries e(n) - e(n-1).
test output-delayed-reader {a delayed reader passes the source's e(1 - 1/z) through one pole} -body {
    # Row 5 reads integrator 3 one sample late with weight d.
    set c 0.5
    set d 0.7
    set a [expr {1.0/(1.0 + $c)}]
    set m0 $identity
    lset m0 4 4 [expr {1.0 + $c}]
    set m1 $zero
    lset m1 4 4 1.0
    lset m1 4 2 $d
    set output [lindex [ladder::output_gains [list $m0 $m1 {0 0 0 0 0}] {1 1 1 1 1}] 2]
    set expected [expr {$d*$d*($a/4.0 - $a*(1.0 - $a)**2*[pole_integral $a])}]
    expr {abs($output/$expected - 1.0) < 1e-6}
} -result 1

test output-free-reader {a delay-free reader passes the source's e(1 - 1/z) through one pole} -body {
    # Row 5 reads integrator 2 in the same sample with weight d.
    set c 0.5
    set d -0.4
    set a [expr {1.0/(1.0 + $c)}]
    set m0 $identity
    lset m0 4 4 [expr {1.0 + $c}]
    lset m0 4 1 [expr {-$d}]
    set m1 $zero
    lset m1 4 4 1.0
    set output [lindex [ladder::output_gains [list $m0 $m1 {0 0 0 0 0}] {1 1 1 1 1}] 1]
    set expected [expr {$d*$d*($a/4.0 - $a*(1.0 - $a)**2*[pole_integral $a])}]
    expr {abs($output/$expected - 1.0) < 1e-6}
} -result 1

puts "synthesis: switched twins and feedback factors in noise_gains.txt"
proc noise_lines {kind} {
    global root
    set values {}
    foreach line [split [read_file [file join $root synthesis noise_gains.txt]] \n] {
        if {[regexp "^$kind (\\d) (\\S+)\$" $line -> k value]} {dict set values $k $value}
    }
    return $values
}

test switched-row-one {switched 1 is the input, termination and delayed twins of I1} -body {
    set sizes [dict get $synthesis sizes]
    set expected [expr {[lindex [dict get $sizes in] 2] + [lindex [dict get $sizes t1] 2] + [lindex [dict get $sizes e21] 2]}]
    expr {abs([dict get [noise_lines switched] 1]/$expected - 1.0) < 1e-6}
} -result 1

test switched-row-three {switched 3 is the delayed twins of I3 without the bridging couplings} -body {
    set sizes [dict get $synthesis sizes]
    set expected [expr {[lindex [dict get $sizes e23] 2] + [lindex [dict get $sizes e43] 2]}]
    expr {abs([dict get [noise_lines switched] 3]/$expected - 1.0) < 1e-6}
} -result 1

test noise-lines-complete {every integrator has output, integrating, switched and beta lines} -body {
    lmap kind {output integrating switched beta} {dict size [noise_lines $kind]}
} -result {5 5 5 5}

test beta-matches-caps {the feedback factors equal those printed in spice/ladder_caps.spice} -body {
    set printed [regexp -all -inline {I(\d) feedback factor ([0-9.]+)} [read_file $committed]]
    set misses {}
    foreach {match k value} $printed {
        if {abs([dict get [noise_lines beta] $k] - $value) > 0.0005} {lappend misses $k}
    }
    list [expr {[llength $printed]/3}] $misses
} -result {5 {}}

test integrating-matches-caps {integrating k equals cap_f k parsed from spice/ladder_caps.spice} -body {
    set misses {}
    dict for {k value} [noise_lines integrating] {
        if {abs($value/[lindex [dict get $caps f$k] 0] - 1.0) > 1e-6} {lappend misses $k}
    }
    return $misses
} -result {}

file delete -force $scratch
cleanupTests
