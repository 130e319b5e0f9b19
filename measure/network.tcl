# Op-amp figures in its network

package require math::linearalgebra

namespace eval network {
    variable pi [expr {acos(-1.0)}]

    # Output range of the static fit, volts differential, the filter's full scale
    variable fit_range 0.3

    # Second pole taken as absent above this
    variable pole_ceiling 1e12

    # Input step of the slew run, and the run's stop
    # The op-amps sit still from the operating point on, so a step at 2 ns reads the same slew
    # as one at 20 ns. Each output's fastest rate comes within 1 ns of the step.
    variable step_time 2e-9
    variable step_stop 15e-9
}

# Op-amp deck
# Each integrator's op-amp runs in its frozen transfer phase (p1 high, p2 low) with its cmfb,
# integrating cap, summing-node cap and load, as in opamp_loop. Part of the summing-node cap,
# equal to the integrating cap, is an input branch from an ideal source, so that an AC input
# and a step reach the summing nodes without changing the feedback factor. The summing nodes
# reach the outputs through 10 Mohm and a swept differential source, so that at DC the source
# sets the output and the summing nodes show the input that holds it. The gain is read from
# the op-amp's own nodes, so the DC paths don't enter it. They are resistors, not the 1 GH of
# opamp_loop, since ngspice's transient can't take its first step with those inductors. Gate
# leakage of tens of pA moves a node by a fraction of a millivolt through 10 Mohm. ib comes
# from the filter's bias cell at the corner, started on its branch with current by a nodeset.
proc network::deck {path header netlist root loads} {
    variable step_time
    variable step_stop
    set step [format %gn [expr {$step_time*1e9}]]
    set stop [format %gn [expr {$step_stop*1e9}]]
    set channel [open $path w]
    puts $channel "op-amp figures in each integrator's network
.include $header
.include $netlist
.include [file join $root spice ladder_caps.spice]
.include [file join $root benches bias_feed.spice]
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}

.subckt network vdd vcmsrc sweep cint=1p csum=3p cload=3.4p
rvcm vcmsrc vcm 1k
xfeed ib vdd 0 bias_feed
vp1 p1 0 {vdd}
vp2 p2 0 0
xop sumn sump outp outn o1p o1n cm1 cm2 r1 g1 g2 ib vdd 0 opamp
xcm outp outn o1p o1n cm1 cm2 r1 g1 g2 vcm p1 p2 vdd 0 cmfb
* input branch from an ideal source, a 0.3 V differential step at $step
vinp inp 0 dc 0.3 ac 0.5 pulse(0.3 0.6 $step 0.2n 0.2n 1u 2u)
vinn inn 0 dc 0.3 ac -0.5 pulse(0.3 0 $step 0.2n 0.2n 1u 2u)
xcbp sump inp cap_cmim w={mimside(cint)} l={mimside(cint)}
xcbn sumn inn cap_cmim w={mimside(cint)} l={mimside(cint)}
* integrating network, top plates on the summing nodes
xcip sump outp cap_cmim w={mimside(cint)} l={mimside(cint)}
xcin sumn outn cap_cmim w={mimside(cint)} l={mimside(cint)}
xcsp sump 0 cap_cmim w={mimside(csum-cint)} l={mimside(csum-cint)}
xcsn sumn 0 cap_cmim w={mimside(csum-cint)} l={mimside(csum-cint)}
xclp outp 0 cap_cmim w={mimside(cload)} l={mimside(cload)}
xcln outn 0 cap_cmim w={mimside(cload)} l={mimside(cload)}
* DC paths through the swept source
esp holdp outp sweep 0 0.5
esn holdn outn sweep 0 -0.5
rdcp sump holdp 10meg
rdcn sumn holdn 10meg
* control nodes at the level their refreshed caps give
ecm1 t1 0 vol='v(g1) + (v(o1p) + v(o1n))/2 - v(r1)'
rcm1 cm1 t1 10meg
ecm2 t2 0 vol='v(g2) + (v(outp) + v(outn))/2 - v(vcm)'
rcm2 cm2 t2 10meg
.nodeset v(sump)=0.331 v(sumn)=0.331 v(outp)=0.331 v(outn)=0.331 v(o1p)=0.382 v(o1n)=0.382 v(cm1)=0.291 v(cm2)=0.396
.nodeset v(xfeed.xbias.ngate)=0.5
.nodeset v(vcm)=0.3 v(ib)=0.341 v(r1)=0.387 v(g1)=0.296 v(g2)=0.365 v(t1)=0.291 v(t2)=0.396
.nodeset v(xop.vbp1)=0.618 v(xop.vbp2)=0.618 v(xop.vcp)=0.131 v(xop.vcn)=0.503 v(xop.xcn)=0.152 v(xop.xg1)=0.140
.nodeset v(xop.tail)=0.840 v(xop.x1p)=0.663 v(xop.x1n)=0.663 v(xop.y1p)=0.148 v(xop.y1n)=0.148 v(xop.zp)=0.382 v(xop.zn)=0.382
.nodeset v(xcm.cm1ap)=0.382 v(xcm.cm1an)=0.382 v(xcm.cm1acp)=0.291 v(xcm.cm1acn)=0.291 v(xcm.cm1bp)=0.387 v(xcm.cm1bn)=0.387 v(xcm.cm1bcp)=0.296 v(xcm.cm1bcn)=0.296
.nodeset v(xcm.cm2ap)=0.331 v(xcm.cm2an)=0.331 v(xcm.cm2acp)=0.396 v(xcm.cm2acn)=0.396 v(xcm.cm2bp)=0.3 v(xcm.cm2bn)=0.3 v(xcm.cm2bcp)=0.365 v(xcm.cm2bcn)=0.365
.ends network

vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.3
vsweep sweep 0 dc 0"
    for {set k 1} {$k <= 5} {incr k} {
        puts $channel [format "x%d vdd vcmsrc sweep network cint=%s csum=%s cload=%s" $k \
            [dict get $loads cint$k] [dict get $loads csum$k] [dict get $loads cload$k]]
    }
    puts $channel "
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
* static transfer
dc vsweep -0.4 0.4 0.02
wrdata static.txt [static_vectors]
echo \"network: static sweep done\"
* gain and phase
ac dec 40 100k 20g
[ac_vectors]
wrdata ac.txt gain1 gain2 gain3 gain4 gain5
echo \"network: ac done\"
* slew from full scale to full scale
alter vsweep dc = -0.3
tran 10p $stop 0 10p
wrdata step.txt [step_vectors]
echo \"network: step done\"
.endc
.end"
    close $channel
}

# Vectors written by each analysis
proc network::static_vectors {} {
    set vectors {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend vectors "v(x$k.outp)-v(x$k.outn)" "v(x$k.sump)-v(x$k.sumn)"
    }
    join $vectors
}

# wrdata would read a list of expressions that start with a minus as one sum, so the gains
# are named first.
proc network::ac_vectors {} {
    set lines {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend lines "let gain$k = -(v(x$k.outp)-v(x$k.outn))/(v(x$k.sump)-v(x$k.sumn))"
    }
    join $lines \n
}

proc network::step_vectors {} {
    set vectors {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend vectors "v(x$k.outp)-v(x$k.outn)"
    }
    join $vectors
}

# Read a wrdata table
# wr_singlescale gives one scale column then the vectors, complex ones as two columns.
proc network::read_table {path columns} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != $columns} {
            error "table $path line $line_number has [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "table $path line $line_number does not parse: $line"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 3} {
        error "table $path holds fewer than three rows"
    }
    return $rows
}

# Solve a small linear system
# tcllib's solver pivots by rows and stops on a singular system.
proc network::solve {matrix vector} {
    if {[catch {math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "the fit is singular"
    }
    return $solution
}

# Static transfer
# Fit the input that holds each output, vin = c0 + c1 vo + c2 vo^2 + c3 vo^3, over the full
# scale. The op-amp inverts, so gain is -1/c1, and the cubic term relative to the linear one is
# c3/c1 (1/V2), positive where the gain falls at large outputs.
proc network::static_figures {rows k} {
    variable fit_range
    set output_column [expr {2*$k - 1}]
    set input_column [expr {2*$k}]
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right [lrepeat 4 0.0]
    set used 0
    foreach row $rows {
        set vo [lindex $row $output_column]
        set vi [lindex $row $input_column]
        if {abs($vo) > $fit_range} continue
        set powers [list 1.0 $vo [expr {$vo*$vo}] [expr {$vo*$vo*$vo}]]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $powers $i]*[lindex $powers $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $powers $i]*$vi}]
        }
        incr used
    }
    if {$used < 8} {
        error "static fit of integrator $k has $used points within $fit_range V"
    }
    lassign [solve $normal $right] c0 c1 c2 c3
    if {$c1 >= 0} {
        error "static fit of integrator $k does not invert (slope $c1)"
    }
    dict create gain [expr {-1.0/$c1}] cubic [expr {$c3/$c1}] offset $c0
}

# Small-signal figures
# A two-pole op-amp A = a0 / ((1 + s/p1)(1 + s/p2)) with p1 far below the loop's crossover fc,
# where beta |A| = 1, is fitted at fc: the phase there gives p2, and ugf is the unity-gain
# frequency of the fitted model, so that the model's loop crosses at fc with the measured margin.
proc network::ac_figures {rows k beta} {
    variable pi
    variable pole_ceiling
    set real_column [expr {2*$k - 1}]
    set imaginary_column [expr {2*$k}]
    set previous {}
    set crossing {}
    foreach row $rows {
        set frequency [lindex $row 0]
        set re [lindex $row $real_column]
        set im [lindex $row $imaginary_column]
        set loop [expr {$beta*hypot($re, $im)}]
        set phase [expr {atan2($im, $re)*180.0/$pi}]
        if {$previous ne {}} {
            lassign $previous f0 l0 p0
            if {$l0 >= 1.0 && $loop < 1.0} {
                # Interpolate on log frequency and log gain
                set fraction [expr {log($l0)/(log($l0) - log($loop))}]
                set fc [expr {exp(log($f0) + $fraction*(log($frequency) - log($f0)))}]
                set step [expr {$phase - $p0}]
                set step [expr {$step - 360.0*round($step/360.0)}]
                set phase_c [expr {$p0 + $fraction*$step}]
                set crossing [list $fc $phase_c]
                break
            }
        }
        set previous [list $frequency $loop $phase]
    }
    if {$crossing eq {}} {
        error "the loop of integrator $k never crosses unity"
    }
    lassign $crossing fc phase_c
    # Wrap the lag into one turn
    set lag [expr {-$phase_c}]
    set lag [expr {$lag - 360.0*floor($lag/360.0)}]
    set excess [expr {$lag - 90.0}]
    if {$excess <= 0.0} {
        set pole2 $pole_ceiling
    } elseif {$excess >= 89.9} {
        error "integrator $k lags $lag deg at its crossover, beyond a two-pole op-amp"
    } else {
        set pole2 [expr {min($pole_ceiling, $fc/tan($excess*$pi/180.0))}]
    }
    set ugf [expr {$fc/$beta*sqrt(1.0 + ($fc/$pole2)**2)}]
    dict create crossover $fc margin [expr {180.0 - $lag}] pole2 $pole2 ugf $ugf
}

# Slew rate
# The largest rate in the direction the op-amp drives after the input step, skipping the
# capacitive feedthrough, which moves the other way.
proc network::slew_figure {rows k start} {
    set column $k
    set before {}
    set final [lindex $rows end $column]
    foreach row $rows {
        if {[lindex $row 0] <= $start} {
            set before [lindex $row $column]
        }
    }
    if {$before eq {}} {
        error "the step of integrator $k has no point before $start"
    }
    set direction [expr {$final < $before ? -1.0 : 1.0}]
    if {abs($final - $before) < 0.05} {
        error "the output of integrator $k moved only [expr {$final - $before}] V"
    }
    set fastest 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {} && $time > $start} {
            lassign $previous t0 v0
            if {$time > $t0} {
                set rate [expr {$direction*($value - $v0)/($time - $t0)}]
                if {$rate > $fastest} {set fastest $rate}
            }
        }
        set previous [list $time $value]
    }
    if {$fastest <= 0.0} {
        error "the output of integrator $k never moves toward its final value"
    }
    return $fastest
}

# Figures of all five op-amps
# Returns a dict k -> {gain cubic offset ugf pole2 crossover margin slew}.
proc network::figures {folder betas} {
    variable step_time
    set static [read_table [file join $folder static.txt] 11]
    set ac [read_table [file join $folder ac.txt] 11]
    set step [read_table [file join $folder step.txt] 6]
    set figures {}
    for {set k 1} {$k <= 5} {incr k} {
        set entry [static_figures $static $k]
        set entry [dict merge $entry [ac_figures $ac $k [lindex $betas [expr {$k - 1}]]]]
        # Start after the input edge ends
        dict set entry slew [slew_figure $step $k [expr {$step_time + 0.3e-9}]]
        dict set figures $k $entry
    }
    return $figures
}

# Feedback factors of the five networks
proc network::betas {loads} {
    set betas {}
    for {set k 1} {$k <= 5} {incr k} {
        set cint [dict get $loads cint$k]
        lappend betas [expr {$cint/($cint + [dict get $loads csum$k])}]
    }
    return $betas
}
