# Op-amp loop arithmetic tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set bench [file join $here .. benches opamp_loop.sp]
set folder [makeDirectory opamp_loop_cases]

# Bench's measurement block
# Take the lines from .control to .endc of the bench, so that the test runs the bench's own
# Middlebrook arithmetic and worst-case picks, not a copy of them.
proc measurement {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $path"
    }
    return $block
}

# Known integrators
# Each copy's op-amp and cmfb are linear: out = -A(s) fb, cm1c = -B(s) cm1o and
# cm2c = -C(s) cm2o, each a gain over two poles, with the bench's probes and names around
# them. The outputs sit offset mV above vcm. The 1 ohm drivers into 1 kohm loads take
# 0.01 dB and no phase from each loop.
set standin {
.param vinj=1 iinj=0
.subckt standin fbp fbn outp outn cm1o cm1c cm2o cm2c vcm
+ ad=1 fd1=1 fd2=1 ac1=1 fc11=1 fc12=1 ac2=1 fc21=1 fc22=1 offset=0
* differential, two poles
gd1 0 d1 fbp fbn 1m
rd1 d1 0 {ad*1k}
cd1 d1 0 {1/(6.283185307179586*fd1*ad*1k)}
gd2 0 d2 d1 0 1m
rd2 d2 0 1k
cd2 d2 0 {1/(6.283185307179586*fd2*1k)}
vlevel level vcm dc {offset*1e-3}
eop op level d2 0 -0.5
eon on level d2 0 0.5
rop op outp 1
ron on outn 1
* first common-mode loop
ga1 0 a1 cm1o 0 1m
ra1 a1 0 {ac1*1k}
ca1 a1 0 {1/(6.283185307179586*fc11*ac1*1k)}
ga2 0 a2 a1 0 1m
ra2 a2 0 1k
ca2 a2 0 {1/(6.283185307179586*fc12*1k)}
eao ao 0 a2 0 -1
rao ao cm1c 1
* second common-mode loop
gb1 0 b1 cm2o 0 1m
rb1 b1 0 {ac2*1k}
cb1 b1 0 {1/(6.283185307179586*fc21*ac2*1k)}
gb2 0 b2 b1 0 1m
rb2 b2 0 1k
cb2 b2 0 {1/(6.283185307179586*fc22*1k)}
ebo bo 0 b2 0 -1
rbo bo cm2c 1
* loads on the sensed nodes, so that the injected current divides, the outputs' to vcm
rfbp fbp vcm 1k
rfbn fbn vcm 1k
rc1 cm1o 0 1k
rc2 cm2o 0 1k
* inner nodes that the bench prints
rvcp vcp 0 1k
rvcn vcn 0 1k
rtail tail 0 1k
rx1p x1p 0 1k
ry1p y1p 0 1k
.ends standin
.subckt integrator vdd dm=0 cm1=0 cm2=0
+ ad=1 fd1=1 fd2=1 ac1=1 fc11=1 fc12=1 ac2=1 fc21=1 fc22=1 offset=0
vvcm vcm 0 0.3
xop fbp fbn outp outn cm1o cm1c cm2o cm2c vcm standin
+ ad={ad} fd1={fd1} fd2={fd2} ac1={ac1} fc11={fc11} fc12={fc12} ac2={ac2} fc21={fc21} fc22={fc22}
+ offset={offset}
* the bench's probes
vdmp fbp outp dc 0 ac {dm*vinj/2}
vdmn fbn outn dc 0 ac {-dm*vinj/2}
idmp 0 outp dc 0 ac {dm*iinj/2}
idmn 0 outn dc 0 ac {-dm*iinj/2}
vcm1 cm1o cm1c dc 0 ac {cm1*vinj}
icm1 0 cm1c dc 0 ac {cm1*iinj}
vcm2 cm2o cm2c dc 0 ac {cm2*vinj}
icm2 0 cm2c dc 0 ac {cm2*iinj}
* summing nodes follow the bottom plates, first-stage outputs and cmfb levels sit apart
rsp fbp sump 1
rsn fbn sumn 1
ro1p o1p 0 1k
ro1n o1n 0 1k
rr1 r1 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
* draw 20 uA from the supply, the bench's ib
rsupply vdd 0 60k
.ends integrator
}

# Loop whose phase starts a turn away
# Three poles at 2.5 kHz and two leads from 30 kHz to 3.03 MHz put the phase at 10 kHz, the
# first point of the sweep, at -191 deg, so the unwrapped phase starts at +169 deg.
set wrapped_path {
* differential, three poles at 2.5 kHz and two leads from 30 kHz to 3.03 MHz
gd1 0 w1 fbp fbn 1m
rw1 w1 0 {ad*1k}
cw1 w1 0 {1/(6.283185307179586*2.5e3*ad*1k)}
gw2 0 w2 w1 0 1m
rw2 w2 0 1k
cw2 w2 0 {1/(6.283185307179586*2.5e3*1k)}
gw3 0 w3 w2 0 1m
rw3 w3 0 1k
cw3 w3 0 {1/(6.283185307179586*2.5e3*1k)}
rl1 w3 l1 100k
cl1 w3 l1 {1/(6.283185307179586*100e3*30e3)}
rl1g l1 0 1k
el1 l1b 0 l1 0 1
rl2 l1b l2 100k
cl2 l1b l2 {1/(6.283185307179586*100e3*30e3)}
rl2g l2 0 1k
ed2 d2 0 l2 0 1
}
set two_pole_path {
* differential, two poles
gd1 0 d1 fbp fbn 1m
rd1 d1 0 {ad*1k}
cd1 d1 0 {1/(6.283185307179586*fd1*ad*1k)}
gd2 0 d2 d1 0 1m
rd2 d2 0 1k
cd2 d2 0 {1/(6.283185307179586*fd2*1k)}
}
if {[string first $two_pole_path $standin] < 0} {
    error "the stand-in's differential path is not where the test expects it"
}

# Known margin of the wrapped loop
proc wrapped_margin {gain} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set low 1e3
    set high 1e11
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set lead [expr {sqrt(1 + ($f / 30e3) ** 2) / sqrt(1 + ($f / 3.0303e6) ** 2) / 101.0}]
        set magnitude [expr {$gain * $lead ** 2 / (1 + ($f / 2.5e3) ** 2) ** 1.5}]
        if {$magnitude > 1.0} { set low $f } else { set high $f }
    }
    set phase [expr {-3 * atan($low / 2.5e3) + 2 * (atan($low / 30e3) - atan($low / 3.0303e6))}]
    return [expr {180.0 + $degrees * $phase}]
}

# Write and run a deck
# loops maps a copy (t1 to t5 and r1 to r5 hold the differential and cm2 probes, u1 to u5
# and s1 to s5 the cm1 probe) to a dict of the stand-in's parameters. Copies left out get
# a loop of 60 dB over 100 kHz and 50 MHz, and cm loops of 40 dB over 1 MHz and 200 MHz.
proc run_loops {name loops} {
    global bench folder standin
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "opamp_loop test, $name"
    puts $channel $standin
    puts $channel "vdd vdd 0 1.2"
    foreach k {1 2 3 4 5} {
        foreach {case probes} {t "dm=1 cm2=1" u "cm1=1" r "dm=1 cm2=1" s "cm1=1"} {
            set values [dict create ad 1000 fd1 100e3 fd2 50e6 ac1 100 fc11 1e6 fc12 200e6 \
                ac2 100 fc21 1e6 fc22 200e6 offset 0]
            if {[dict exists $loops $case$k]} {
                set values [dict merge $values [dict get $loops $case$k]]
            }
            set words "x$case$k vdd integrator $probes"
            dict for {key value} $values { append words " $key=$value" }
            puts $channel $words
        }
    }
    puts $channel [measurement $bench]
    puts $channel ".end"
    close $channel
    return [exec ngspice -b $deck 2>@1]
}
proc figure {output name} {
    if {![regexp "\n$name = (\[0-9.eE+-\]+)\n" $output -> value] || ![string is double -strict $value]} {
        error "no $name in: $output"
    }
    return $value
}

# Known phase margin
# Find where gain/((1 + jf/f1)(1 + jf/f2)) falls through 1 by bisection on a log scale.
proc margin {gain first second} {
    set low 1e3
    set high 1e11
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $first) ** 2) * (1 + ($middle / $second) ** 2))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set degrees [expr {180.0 / acos(-1.0)}]
    return [expr {180.0 - $degrees * (atan($low / $first) + atan($low / $second))}]
}

puts "opamp_loop: the worst differential margin of ten copies"
test differential-transfer {a weak I3 in transfer is the worst differential loop} -body {
    set output [run_loops dm_transfer {t3 {fd2 30e6} r4 {fd2 40e6}}]
    list [expr {abs([figure $output pm_dm_deg] - [margin 1000 100e3 30e6]) < 0.2}] \
        [expr {abs([figure $output i3_t_pm_deg] - [margin 1000 100e3 30e6]) < 0.2}]
} -result {1 1}

test differential-reset {swapped, a weak I4 in reset is the worst} -body {
    set output [run_loops dm_reset {t3 {fd2 40e6} r4 {fd2 30e6}}]
    expr {abs([figure $output pm_dm_deg] - [margin 1000 100e3 30e6]) < 0.2}
} -result 1

test differential-gain {the op-amp's gain reads back from the loop at 10 kHz} -body {
    set output [run_loops dm_gain {}]
    expr {abs([figure $output i1_t_dc_gain_db] - 20.0 * log10(1000.0 / sqrt(1 + 0.01))) < 0.05}
} -result 1

puts "opamp_loop: the worst common-mode margin of both loops"
test common-cm1 {a weak cm1 loop in I5 is the worst common-mode loop} -body {
    set output [run_loops cm1_worst {s5 {fc12 60e6} t2 {fc22 90e6}}]
    expr {abs([figure $output pm_cm_deg] - [margin 100 1e6 60e6]) < 0.2}
} -result 1

test common-cm2 {swapped, a weak cm2 loop in I2 is the worst} -body {
    set output [run_loops cm2_worst {s5 {fc12 90e6} t2 {fc22 60e6}}]
    expr {abs([figure $output pm_cm_deg] - [margin 100 1e6 60e6]) < 0.2}
} -result 1

puts "opamp_loop: the output common mode furthest from vcm"
test output-low {-7 mV in I2 beats +5 mV in I4, with its sign} -body {
    set output [run_loops output_low {t2 {offset -7} t4 {offset 5}}]
    expr {abs([figure $output output_cm_offset_mv] + 7.0) < 0.01}
} -result 1

test output-high {+7 mV in I4 beats -5 mV in I2} -body {
    set output [run_loops output_high {t2 {offset -5} t4 {offset 7}}]
    expr {abs([figure $output output_cm_offset_mv] - 7.0) < 0.01}
} -result 1

puts "opamp_loop: loops that never reach unity gain"
test no-crossing-differential {a reset copy below unity gain makes pm_dm_deg read -1000} -body {
    set output [run_loops no_crossing {r3 {ad 0.5}}]
    figure $output pm_dm_deg
} -result -1000

test no-crossing-common {a cm1 copy below unity gain makes pm_cm_deg read -1000} -body {
    set output [run_loops no_crossing_common {u2 {ac1 0.5}}]
    figure $output pm_cm_deg
} -result -1000

puts "opamp_loop: a loop whose phase starts a turn away"
test wrapped {a wrapped copy's margin is taken within one turn, so it can be the worst} -body {
    set saved $standin
    set standin [string map [list $two_pole_path $wrapped_path] $standin]
    set loops {}
    foreach copy {t1 t2 t3 t4 t5 r1 r2 r3 r4 r5} { dict set loops $copy {ad 2e8} }
    dict set loops r3 {ad 4e8}
    set output [run_loops wrapped $loops]
    set standin $saved
    set expected [wrapped_margin 4e8]
    list [expr {$expected > 30 && $expected < [wrapped_margin 2e8] - 5}] [expr {abs([figure $output pm_dm_deg] - $expected) < 0.3}]
} -result {1 1}

test no-control {a deck without a control block fails} -body {
    measurement [makeFile "title\nr1 a 0 1k\n.end\n" bare.sp $folder]
} -returnCodes error -match glob -result {*no control block*}

cleanupTests
