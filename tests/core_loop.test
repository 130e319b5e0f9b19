# Core loop arithmetic tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set bench [file join $here .. benches core_loop.sp]
set folder [makeDirectory core_loop_cases]

# Bench's measurement block
# Take the lines from .control to .endc of the bench, so that the test runs the bench's own
# Middlebrook arithmetic and not a copy of it.
proc measurement {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $path"
    }
    return $block
}

# Known loops
# Each copy's core is linear: out = -A(s) fb, cmo1 = -B(s) cmi1 and cmo2 = -C(s) cmi2, each a
# gain over two poles, with the bench's probes and names around it. The 1 ohm drivers into
# 1 kohm loads take 0.01 dB and no phase from each loop. A loop is a list
# {gain first_pole_hz second_pole_hz}.
set standin {
.param vinj=1 iinj=0
.subckt standin fbp fbn outp outn cmi1 cmo1 cmi2 cmo2
+ ad=1 fd1=1 fd2=1 ac1=1 fc11=1 fc12=1 ac2=1 fc21=1 fc22=1
* differential, two poles
gd1 0 d1 fbp fbn 1m
rd1 d1 0 {ad*1k}
cd1 d1 0 {1/(6.283185307179586*fd1*ad*1k)}
gd2 0 d2 d1 0 1m
rd2 d2 0 1k
cd2 d2 0 {1/(6.283185307179586*fd2*1k)}
eop op 0 d2 0 -0.5
eon on 0 d2 0 0.5
rop op outp 1
ron on outn 1
* first common-mode loop
ga1 0 a1 cmi1 0 1m
ra1 a1 0 {ac1*1k}
ca1 a1 0 {1/(6.283185307179586*fc11*ac1*1k)}
ga2 0 a2 a1 0 1m
ra2 a2 0 1k
ca2 a2 0 {1/(6.283185307179586*fc12*1k)}
eao ao 0 a2 0 -1
rao ao cmo1 1
* second common-mode loop
gb1 0 b1 cmi2 0 1m
rb1 b1 0 {ac2*1k}
cb1 b1 0 {1/(6.283185307179586*fc21*ac2*1k)}
gb2 0 b2 b1 0 1m
rb2 b2 0 1k
cb2 b2 0 {1/(6.283185307179586*fc22*1k)}
ebo bo 0 b2 0 -1
rbo bo cmo2 1
* loads on the sensed nodes, so that the injected current divides
rfbp fbp 0 1k
rfbn fbn 0 1k
rci1 cmi1 0 1k
rci2 cmi2 0 1k
* first-stage outputs that the bench prints
ro1p o1p 0 1k
ro1n o1n 0 1k
.ends standin
.subckt coreloop dm=0 cm1=0 cm2=0
+ ad=1 fd1=1 fd2=1 ac1=1 fc11=1 fc12=1 ac2=1 fc21=1 fc22=1
xcore fbp fbn outp outn cmi1 cmo1 cmi2 cmo2 standin
+ ad={ad} fd1={fd1} fd2={fd2} ac1={ac1} fc11={fc11} fc12={fc12} ac2={ac2} fc21={fc21} fc22={fc22}
* the bench's probes
vdmp fbp outp dc 0 ac {dm*vinj/2}
vdmn fbn outn dc 0 ac {-dm*vinj/2}
idmp 0 outp dc 0 ac {dm*iinj/2}
idmn 0 outn dc 0 ac {-dm*iinj/2}
vcm1 cmi1 cmo1 dc 0 ac {cm1*vinj}
icm1 0 cmo1 dc 0 ac {cm1*iinj}
vcm2 cmi2 cmo2 dc 0 ac {cm2*vinj}
icm2 0 cmo2 dc 0 ac {cm2*iinj}
* summing nodes follow the bottom plates, so the op-amp's gain reads the loop's
rsp fbp sump 1
rsn fbn sumn 1
.ends coreloop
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
# Each copy takes its loop from a dict of case letter to {differential first second}.
proc run_loops {name loops} {
    global bench folder standin
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "core_loop test, $name"
    puts $channel $standin
    foreach {case kind} {t dm r dm v cm2 w cm2 u cm1 s cm1} {
        lassign [dict get $loops $case] gain first second
        set key [dict get {dm d cm1 c1 cm2 c2} $kind]
        set words "x$case coreloop $kind=1"
        switch $kind {
            dm { append words " ad=$gain fd1=$first fd2=$second" }
            cm1 { append words " ac1=$gain fc11=$first fc12=$second" }
            cm2 { append words " ac2=$gain fc21=$first fc22=$second" }
        }
        puts $channel $words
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

set loops {
    t {1000 100e3 50e6}
    r {1000 100e3 200e6}
    v {300 300e3 80e6}
    w {300 300e3 30e6}
    u {100 1e6 200e6}
    s {100 1e6 400e6}
}

puts "core_loop: phase margins of known loops"
test margin-arithmetic {the known margin of the transfer loop is about 38.8 deg} -body {
    expr {abs([margin 1000 100e3 50e6] - 38.77) < 0.05}
} -result 1

test differential {the transfer and reset margins read back within 0.2 deg} -body {
    set output [run_loops differential $loops]
    list [expr {abs([figure $output pm_dm_deg] - [margin {*}[dict get $loops t]]) < 0.2}] \
        [expr {abs([figure $output pm_reset_deg] - [margin {*}[dict get $loops r]]) < 0.2}]
} -result {1 1}

test common-worst-reset {the common-mode rows take the worse copy, here the reset one for cm2} -body {
    set output [run_loops worst_reset $loops]
    list [expr {abs([figure $output pm_cm2_deg] - [margin {*}[dict get $loops w]]) < 0.2}] \
        [expr {abs([figure $output pm_cm1_deg] - [margin {*}[dict get $loops u]]) < 0.2}]
} -result {1 1}

test common-worst-transfer {with the copies swapped, the transfer copy is the worse for cm2} -body {
    set swapped [dict replace $loops v [dict get $loops w] w [dict get $loops v] \
        u [dict get $loops s] s [dict get $loops u]]
    set output [run_loops worst_transfer $swapped]
    list [expr {abs([figure $output pm_cm2_deg] - [margin {*}[dict get $loops w]]) < 0.2}] \
        [expr {abs([figure $output pm_cm1_deg] - [margin {*}[dict get $loops u]]) < 0.2}]
} -result {1 1}

test halved-gain {a loop of half the gain reads a larger margin, the sign of the change kept} -body {
    set output [run_loops halved [dict replace $loops t {500 100e3 50e6}]]
    set margin [figure $output pm_dm_deg]
    list [expr {abs($margin - [margin 500 100e3 50e6]) < 0.2}] [expr {$margin > [margin {*}[dict get $loops t]] + 5}]
} -result {1 1}

puts "core_loop: a loop that never reaches unity gain"
test no-crossing {a reset loop below unity gain reads -1000 deg, not the transfer copy's margin} -body {
    set output [run_loops no_crossing [dict replace $loops r {0.5 100e3 200e6}]]
    list [figure $output pm_reset_deg] [expr {abs([figure $output pm_dm_deg] - [margin {*}[dict get $loops t]]) < 0.2}]
} -result {-1000 1}

test no-crossing-common {a common-mode copy below unity gain makes its row read -1000 deg} -body {
    set output [run_loops no_crossing_common [dict replace $loops s {0.5 1e6 400e6}]]
    figure $output pm_cm1_deg
} -result -1000

puts "core_loop: a loop whose phase starts a turn away"
test wrapped {the reset margin is taken within one turn, not 360 deg high} -body {
    set saved $standin
    set standin [string map [list $two_pole_path $wrapped_path] $standin]
    set output [run_loops wrapped [dict replace $loops r {2e8 1 1}]]
    set standin $saved
    set expected [wrapped_margin 2e8]
    list [expr {$expected > 40 && $expected < 80}] [expr {abs([figure $output pm_reset_deg] - $expected) < 0.3}]
} -result {1 1}

test no-control {a deck without a control block fails} -body {
    measurement [makeFile "title\nr1 a 0 1k\n.end\n" bare.sp $folder]
} -returnCodes error -match glob -result {*no control block*}

cleanupTests
