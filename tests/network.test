# Op-amp network measurement tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure network.tcl]
set scratch [makeDirectory network_scratch]

# Static rows for an op-amp of known gain, cubic term and offset
# Each row is the swept source then output and input of the five integrators.
proc static_rows {gain cubic offset} {
    set rows {}
    for {set i -20} {$i <= 20} {incr i} {
        set vo [expr {-0.02*$i}]
        set vi [expr {$offset - ($vo + $cubic*$vo**3)/$gain}]
        set row [list [expr {0.02*$i}]]
        for {set k 1} {$k <= 5} {incr k} {
            lappend row $vo $vi
        }
        lappend rows $row
    }
    return $rows
}

# AC rows for a two-pole op-amp, a0 / ((1 + s/p1)(1 + s/p2))
proc ac_rows {a0 p1 p2} {
    set rows {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1e5*10**($i/40.0)}]
        # Multiply the two pole factors' reciprocals
        set x1 [expr {$f/$p1}]
        set x2 [expr {$f/$p2}]
        set re [expr {1.0 - $x1*$x2}]
        set im [expr {$x1 + $x2}]
        set scale [expr {$a0/($re*$re + $im*$im)}]
        set row [list $f]
        for {set k 1} {$k <= 5} {incr k} {
            lappend row [expr {$scale*$re}] [expr {-$scale*$im}]
        }
        lappend rows $row
    }
    return $rows
}

# Step rows: feedthrough the wrong way, then a ramp at rate to the final value
# The step comes at the deck's step time, and the ramp starts 0.3 ns after it.
proc step_rows {start rate final} {
    set edge $network::step_time
    set ramp [expr {$edge + 0.3e-9}]
    set rows {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i*0.1e-9}]
        if {$t < $edge} {
            set v $start
        } elseif {$t < $ramp} {
            set v [expr {$start - 0.05*($final - $start)}]
        } else {
            set v [expr {$start + $rate*($t - $ramp)*($final > $start ? 1 : -1)}]
            if {($final > $start && $v > $final) || ($final < $start && $v < $final)} {
                set v $final
            }
        }
        set row [list $t]
        for {set k 1} {$k <= 5} {incr k} {
            lappend row $v
        }
        lappend rows $row
    }
    return $rows
}

proc write_rows {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

puts "network: static fit"

test static-known {the fit returns the gain and cubic term of a known op-amp} -body {
    set figures [network::static_figures [static_rows 2500.0 0.4 1e-4] 3]
    list [format %.3f [dict get $figures gain]] [format %.5f [dict get $figures cubic]] \
        [format %.2e [dict get $figures offset]]
} -result {2500.000 0.40000 1.00e-04}

test static-halved {half the gain reads half, so a factor of 2 shows} -body {
    format %.1f [dict get [network::static_figures [static_rows 1250.0 0.4 0.0] 1] gain]
} -result 1250.0

test static-linear {a linear op-amp has no cubic term} -body {
    expr {abs([dict get [network::static_figures [static_rows 2500.0 0.0 0.0] 5] cubic]) < 1e-9}
} -result 1

test static-sign {an op-amp that doesn't invert fails} -body {
    set rows {}
    foreach row [static_rows 2500.0 0.4 0.0] {
        set flipped [list [lindex $row 0]]
        foreach {vo vi} [lrange $row 1 end] {
            lappend flipped $vo [expr {-$vi}]
        }
        lappend rows $flipped
    }
    network::static_figures $rows 1
} -returnCodes error -match glob -result {*does not invert*}

test static-short {a sweep with too few points within full scale fails} -body {
    network::static_figures [lrange [static_rows 2500.0 0.4 0.0] 0 10] 1
} -returnCodes error -match glob -result {*points within*}

puts "network: small-signal fit"

# Margin of that loop by formula: it crosses where 0.25 x 4.8e8 / f / sqrt(1 + (f/p2)^2) = 1
set crossover 1.2e8
for {set i 0} {$i < 50} {incr i} {
    set crossover [expr {1.2e8/sqrt(1.0 + ($crossover/3e8)**2)}]
}
set expected_margin [expr {90.0 - atan($crossover/3e8)*180.0/acos(-1.0) - atan($crossover/1.6e5)*180.0/acos(-1.0) + 90.0}]

test ac-known {the fit at the crossover returns the second pole and unity-gain frequency} -body {
    set figures [network::ac_figures [ac_rows 3000.0 1.6e5 3e8] 2 0.25]
    # The first pole adds 0.05 degree at the crossover, so allow 1 %
    list [expr {abs([dict get $figures pole2]/3e8 - 1) < 0.01}] \
        [expr {abs([dict get $figures ugf]/4.8e8 - 1) < 0.01}] \
        [expr {abs([dict get $figures margin] - $::expected_margin) < 0.2}]
} -result {1 1 1}

test ac-beta {a feedback factor twice as large crosses higher with less margin} -body {
    set low [network::ac_figures [ac_rows 3000.0 1.6e5 3e8] 1 0.25]
    set high [network::ac_figures [ac_rows 3000.0 1.6e5 3e8] 1 0.5]
    list [expr {[dict get $high crossover] > 1.5*[dict get $low crossover]}] \
        [expr {[dict get $high margin] < [dict get $low margin]}]
} -result {1 1}

test ac-single-pole {a one-pole op-amp reads no second pole} -body {
    dict get [network::ac_figures [ac_rows 3000.0 1.6e5 1e15] 1 0.25] pole2
} -result 1e12

test ac-no-crossing {a loop that never falls to unity fails} -body {
    network::ac_figures [ac_rows 3000.0 1e12 1e15] 1 0.25
} -returnCodes error -match glob -result {*never crosses*}

puts "network: slew"

set ramp_start [expr {$network::step_time + 0.3e-9}]

test slew-falling {a falling step reads its ramp rate, not the feedthrough} -body {
    format %.3e [network::slew_figure [step_rows 0.3 3e8 -0.3] 1 $ramp_start]
} -result 3.000e+08

test slew-rising {a rising step reads its ramp rate} -body {
    format %.3e [network::slew_figure [step_rows -0.3 1.5e8 0.3] 4 $ramp_start]
} -result 1.500e+08

test slew-still {an output that doesn't move fails} -body {
    set rows {}
    for {set i 0} {$i <= 600} {incr i} {
        lappend rows [list [expr {$i*0.1e-9}] 0.3 0.3 0.3 0.3 0.3]
    }
    network::slew_figure $rows 1 $ramp_start
} -returnCodes error -match glob -result {*moved only*}

puts "network: tables"

test table-good {a written table reads back} -body {
    llength [network::read_table [write_rows static.txt [static_rows 2500.0 0.4 0.0]] 11]
} -result 41

test table-missing {a missing table fails} -body {
    network::read_table [file join $scratch absent.txt] 11
} -returnCodes error -match glob -result {*is missing}

test table-garbled {a garbled table fails} -body {
    network::read_table [file join $here cases network_garbled.txt] 6
} -returnCodes error -match glob -result {*does not parse*}

test table-columns {a table with a column missing fails} -body {
    network::read_table [write_rows short.txt [lrange [step_rows 0.3 3e8 -0.3] 0 5]] 11
} -returnCodes error -match glob -result {*columns*}

test figures-all {all five op-amps read from written tables} -body {
    write_rows static.txt [static_rows 2500.0 0.4 0.0]
    write_rows ac.txt [ac_rows 3000.0 1.6e5 3e8]
    write_rows step.txt [step_rows 0.3 3e8 -0.3]
    set figures [network::figures $scratch {0.25 0.25 0.25 0.25 0.25}]
    list [dict size $figures] [format %.0f [dict get $figures 5 gain]] [format %.2e [dict get $figures 3 slew]]
} -result {5 2500 3.00e+08}

test figures-slew-rate {a ramp at half the rate reads half the slew} -body {
    write_rows step.txt [step_rows 0.3 1.5e8 -0.3]
    format %.2e [dict get [network::figures $scratch {0.25 0.25 0.25 0.25 0.25}] 2 slew]
} -result 1.50e+08

puts "network: deck"

test deck-step {the deck steps its input at the step time and runs 10 ns past it} -body {
    set path [file join $scratch network.sp]
    network::deck $path header.spice netlist.spice $root {cint1 1p csum1 3p cload1 3p
        cint2 1p csum2 3p cload2 3p cint3 1p csum3 3p cload3 3p cint4 1p csum4 3p cload4 3p
        cint5 1p csum5 3p cload5 3p}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -line {^vinp .* pulse\(0\.3 0\.6 (\S+)n } $text -> edge
    regexp -line {^tran 10p (\S+)n 0 10p$} $text -> stop
    list [expr {$edge*1e-9 == $network::step_time}] [expr {$stop - $edge >= 10}]
} -result {1 1}

test betas {feedback factors come from the loads} -body {
    network::betas {cint1 1e-12 csum1 3e-12 cint2 1e-12 csum2 1e-12 cint3 2e-12 csum3 6e-12
        cint4 1e-12 csum4 4e-12 cint5 3e-12 csum5 1e-12}
} -result {0.25 0.5 0.25 0.2 0.75}

removeDirectory network_scratch
cleanupTests
