# Ladder synthesis

package require Tcl 8.6
package require math::special
package require math::linearalgebra

namespace eval ladder {
    variable pi [expr {acos(-1.0)}]

    # Filter
    variable order 5
    variable ripple_db 0.2
    variable stopband_db 40.0
    variable rate 80e6
    variable corner 10e6

    # Kit capacitors at tt
    # cmim_core has CJ = cap_carea per um2 and CJSW = 40e-18 per um, with l and w
    # passed in microns (l/sf, w/sf), so a plate of l by w um is
    # CJ*l*w + 2*CJSW*(l + w).
    variable carea 1.5e-15
    variable cperimeter 40e-18
    variable unit_side 13.0
    variable grid 0.005

    # Keep plates at Magic's cap_cmim generator minimum of 2 um, above the 1.14 um of DRC rule MIM.a
    variable min_side 2.0

    # Metal5 bottom plate and Metal3 wire from the kit's Magic extraction rules
    # The bottom plate is taken 0.6 um beyond the MIM (DRC rule MIM.c).
    variable metal5_area 7.136e-18
    variable metal5_perimeter 27.527e-18
    variable metal5_enclosure 0.6
    variable metal3_area 11.994e-18
    variable metal3_perimeter 31.352e-18
    variable wire_length 150.0
    variable wire_width 0.5

    # Loop bench estimates
    variable opamp_input 0.3e-12
    variable adc_sample 1.0e-12
    variable beta_limit 0.3
    variable beta_target 0.25

    # Scaling targets
    # The kT/C budget is 1.0e-7 V2 differential at 125 C, kept 10 % clear for parasitics.
    variable noise_budget 0.9e-7
    variable hot_kt [expr {1.380649e-23*398.15}]

    # Hold each coefficient to half the 0.1 % allowed, to leave room for the
    # fractional plates' drift at the capacitor corners.
    variable tolerance 0.0005

    # Branches as name row source kind ideal-coefficient-key
    # Kinds: input, free (delay-free twin), coupling (unswitched), delayed (twin).
    variable branches {
        in  1 0 input    input
        t1  1 1 free     self
        b13 1 3 coupling bridge2
        e21 1 2 delayed  minus_one
        d12 2 1 free     plus_four
        d32 2 3 free     minus_four
        b31 3 1 coupling bridge2
        b35 3 5 coupling bridge4
        e23 3 2 delayed  plus_one
        e43 3 4 delayed  minus_one
        d34 4 3 free     plus_four
        d54 4 5 free     minus_four
        t5  5 5 free     self
        b53 5 3 coupling bridge4
        e45 5 4 delayed  plus_one
    }
}

# Complex arithmetic on {re im} pairs

proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ladder::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc ladder::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Polynomials as ascending real coefficient lists

proc ladder::poly_mul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x*$y}]
            incr j
        }
        incr i
    }
    return $result
}

proc ladder::poly_add {a b {scale 1.0}} {
    set n [expr {max([llength $a], [llength $b])}]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$i < [llength $a] ? [lindex $a $i] : 0.0}]
        set y [expr {$i < [llength $b] ? [lindex $b $i] : 0.0}]
        lappend result [expr {$x + $scale*$y}]
    }
    return $result
}

proc ladder::poly_trim {a} {
    set peak 0.0
    foreach x $a {set peak [expr {max($peak, abs($x))}]}
    while {[llength $a] > 1 && abs([lindex $a end]) <= 1e-12*$peak} {
        set a [lrange $a 0 end-1]
    }
    return $a
}

proc ladder::poly_eval {a s} {
    set result {0.0 0.0}
    foreach x [lreverse $a] {
        set result [cmul $result $s]
        lset result 0 [expr {[lindex $result 0] + $x}]
    }
    return $result
}

# Divide by s^2 + w^2, failing on a remainder
proc ladder::poly_divide_quadratic {a w} {
    set a [poly_trim $a]
    set n [expr {[llength $a] - 1}]
    set quotient [lrepeat [expr {$n - 1}] 0.0]
    set rest $a
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set q [lindex $rest [expr {$i + 2}]]
        lset quotient $i $q
        lset rest [expr {$i + 2}] 0.0
        lset rest $i [expr {[lindex $rest $i] - $q*$w*$w}]
    }
    set peak 0.0
    foreach x $a {set peak [expr {max($peak, abs($x))}]}
    if {abs([lindex $rest 0]) > 1e-7*$peak || abs([lindex $rest 1]) > 1e-7*$peak} {
        error "polynomial has no factor s^2 + $w^2 (remainder [lrange $rest 0 1])"
    }
    return $quotient
}

# Jacobi elliptic functions

proc ladder::jacobi {u k} {
    list [math::special::sn $u $k] [math::special::cn $u $k] [math::special::dn $u $k]
}

# Return cd(x + iy, k) by the addition formulas
proc ladder::cd_complex {x y k} {
    set kp [expr {sqrt(1.0 - $k*$k)}]
    lassign [jacobi $x $k] s c d
    lassign [jacobi $y $kp] s1 c1 d1
    set cn [list [expr {$c*$c1}] [expr {-$s*$d*$s1*$d1}]]
    set dn [list [expr {$d*$c1*$d1}] [expr {-$k*$k*$s*$c*$s1}]]
    cdiv $cn $dn
}

# Return w with sc(w, k) = x by bisection
proc ladder::inverse_sc {x k} {
    set low 0.0
    set high [complete_k $k]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5*($low + $high)}]
        set sc [expr {[math::special::sn $mid $k]/[math::special::cn $mid $k]}]
        if {$sc < $x} {set low $mid} else {set high $mid}
    }
    expr {0.5*($low + $high)}
}

# Return the complete elliptic integral K(k) by the AGM
# math::special::elliptic_K is good to about 2e-8 only, which leaves the poles
# inconsistent with the zeros at the 1e-4 level in the ladder extraction.
proc ladder::complete_k {k} {
    set a 1.0
    set b [expr {sqrt(1.0 - $k*$k)}]
    while {abs($a - $b) > 1e-15*$a} {
        lassign [list [expr {0.5*($a + $b)}] [expr {sqrt($a*$b)}]] a b
    }
    expr {acos(-1.0)/(2.0*$a)}
}

# Return k1 from the degree equation for odd order
proc ladder::degree_k1 {k n} {
    set bigk [complete_k $k]
    set product 1.0
    for {set i 1} {$i <= $n/2} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$n}]
        set product [expr {$product*[math::special::sn [expr {$u*$bigk}] $k]**4}]
    }
    expr {$k**$n*$product}
}

# Elliptic prototype with its passband edge at 1 rad/s
proc ladder::prototype {} {
    variable order
    variable ripple_db
    variable stopband_db
    set n $order
    set eps [expr {sqrt(10.0**($ripple_db/10.0) - 1.0)}]
    set k1_target [expr {$eps/sqrt(10.0**($stopband_db/10.0) - 1.0)}]

    # Solve the degree equation for the modulus
    set low 0.3
    set high 0.99
    for {set i 0} {$i < 100} {incr i} {
        set k [expr {0.5*($low + $high)}]
        if {[degree_k1 $k $n] < $k1_target} {set low $k} else {set high $k}
    }
    set k [expr {0.5*($low + $high)}]
    set k1 [degree_k1 $k $n]
    set bigk [complete_k $k]
    set kp [expr {sqrt(1.0 - $k*$k)}]
    set k1p [expr {sqrt(1.0 - $k1*$k1)}]
    set bigk1 [complete_k $k1]

    # Place zeros and reflection zeros
    set zeros {}
    set reflections {}
    for {set i 1} {$i <= $n/2} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$n}]
        lassign [jacobi [expr {$u*$bigk}] $k] s c d
        set zeta [expr {$c/$d}]
        lappend reflections $zeta
        lappend zeros [expr {1.0/($k*$zeta)}]
    }

    # Place poles
    set v0 [expr {[inverse_sc [expr {1.0/$eps}] $k1p]/($n*$bigk1)}]
    set y [expr {$v0*$bigk}]
    set real_pole [expr {-[math::special::sn $y $kp]/[math::special::cn $y $kp]}]
    set poles [list [list $real_pole 0.0]]
    for {set i 1} {$i <= $n/2} {incr i} {
        set u [expr {(2.0*$i - 1.0)/$n}]
        lassign [cd_complex [expr {$u*$bigk}] [expr {-$y}] $k] re im
        # p = j cd, take the upper pole
        lappend poles [list [expr {-$im}] [expr {abs($re)}]]
    }
    foreach pole $poles {
        if {[lindex $pole 0] >= 0.0} {error "pole $pole is not in the left half plane"}
    }
    dict create k $k k1 $k1 eps $eps zeros $zeros reflections $reflections poles $poles
}

# Polynomials E (poles), P (zeros), F (reflection zeros) with S21 = P/E, S11 = F/E
proc ladder::prototype_polynomials {design} {
    set e {1.0}
    foreach pole [dict get $design poles] {
        lassign $pole re im
        if {$im == 0.0} {
            set e [poly_mul $e [list [expr {-$re}] 1.0]]
        } else {
            set e [poly_mul $e [list [expr {$re*$re + $im*$im}] [expr {-2.0*$re}] 1.0]]
        }
    }
    set p {1.0}
    foreach zero [dict get $design zeros] {
        set p [poly_mul $p [list [expr {$zero*$zero}] 0.0 1.0]]
    }
    set p [lmap x $p {expr {$x*[lindex $e 0]/[lindex $p 0]}}]
    set f {0.0 1.0}
    foreach zeta [dict get $design reflections] {
        set f [poly_mul $f [list [expr {$zeta*$zeta}] 0.0 1.0]]
    }

    # Scale F by Feldtkeller at the passband edge
    set s21 [expr {[cabs [poly_eval $p {0.0 1.0}]]/[cabs [poly_eval $e {0.0 1.0}]]}]
    set s11 [expr {sqrt(1.0 - $s21*$s21)}]
    set scale [expr {$s11*[cabs [poly_eval $e {0.0 1.0}]]/[cabs [poly_eval $f {0.0 1.0}]]}]
    set f [lmap x $f {expr {$x*$scale}}]
    dict create e $e p $p f $f
}

# Return |S21(jw)| of the prototype
proc ladder::prototype_gain {polynomials w} {
    expr {[cabs [poly_eval [dict get $polynomials p] [list 0.0 $w]]]/
          [cabs [poly_eval [dict get $polynomials e] [list 0.0 $w]]]}
}

# Extract the minimum-inductor ladder by zero shifting
proc ladder::extract {polynomials zero_order} {
    set e [dict get $polynomials e]
    set f [dict get $polynomials f]

    # Pick the input admittance with a pole at infinity
    set plus [poly_trim [poly_add $e $f]]
    set minus [poly_trim [poly_add $e $f -1.0]]
    if {[llength $plus] > [llength $minus]} {
        set num $plus
        set den $minus
    } else {
        set num $minus
        set den $plus
    }

    set elements {}
    foreach index {1 2} w $zero_order {
        # Remove the shunt capacitor that leaves a zero at jw
        set value [cdiv [poly_eval $num [list 0.0 $w]] [poly_eval $den [list 0.0 $w]]]
        set shunt [expr {[lindex $value 1]/$w}]
        set num [poly_divide_quadratic [poly_add $num [poly_mul {0.0 1.0} $den] [expr {-$shunt}]] $w]
        dict set elements C[expr {2*$index - 1}] $shunt

        # Remove the series tank resonant at w
        set residue [cdiv [poly_eval $den [list 0.0 $w]] [cmul [list 0.0 $w] [poly_eval $num [list 0.0 $w]]]]
        set series [expr {1.0/[lindex $residue 0]}]
        set rest [poly_divide_quadratic [poly_add $den [poly_mul [list 0.0 [expr {1.0/$series}]] $num] -1.0] $w]
        dict set elements C[expr {2*$index}] $series
        dict set elements L[expr {2*$index}] [expr {1.0/($series*$w*$w)}]
        set den $rest
    }

    # Leave the last shunt capacitor and the load
    set num [poly_trim $num]
    set den [poly_trim $den]
    if {[llength $num] != 2 || [llength $den] != 1} {
        error "ladder extraction left [llength $num]/[llength $den] coefficients"
    }
    dict set elements C5 [expr {[lindex $num 1]/[lindex $den 0]}]
    dict set elements load [expr {[lindex $num 0]/[lindex $den 0]}]
    return $elements
}

# Return the -3 dB frequency of the prototype
proc ladder::prototype_corner {polynomials} {
    set low 1.0
    set high 1.5
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5*($low + $high)}]
        if {[prototype_gain $polynomials $mid] > sqrt(0.5)} {set low $mid} else {set high $mid}
    }
    expr {0.5*($low + $high)}
}

# Synthesise the prewarped ladder
proc ladder::synthesise {} {
    variable pi
    variable rate
    variable corner
    set design [prototype]
    set polynomials [prototype_polynomials $design]

    # Try both zero orders and keep a positive ladder
    set zeros [dict get $design zeros]
    set elements {}
    foreach order [list [lsort -real $zeros] [lsort -real -decreasing $zeros]] {
        set trial [extract $polynomials $order]
        set positive 1
        dict for {name value} $trial {
            if {$value <= 0.0} {set positive 0}
        }
        if {$positive} {
            set elements $trial
            dict set design zero_order $order
            break
        }
    }
    if {$elements eq {}} {error "no zero order gives a positive ladder"}
    if {abs([dict get $elements load] - 1.0) > 1e-6} {
        error "ladder load is [dict get $elements load], not 1"
    }

    # Scale the -3 dB point to tan(pi fc/fs)
    set w3 [prototype_corner $polynomials]
    set target [expr {tan($pi*$corner/$rate)}]
    set scale [expr {$target/$w3}]
    set scaled {}
    foreach name {C1 C2 C3 C4 C5 L2 L4} {
        dict set scaled $name [expr {[dict get $elements $name]/$scale}]
    }
    dict create design $design polynomials $polynomials prototype $elements \
        frequency_scale $scale elements $scaled
}

# Return |S21| of the bilinear-transformed prototype at frequency f
proc ladder::reference_gain {synthesis frequency} {
    variable pi
    variable rate
    set w [expr {tan($pi*$frequency/$rate)/[dict get $synthesis frequency_scale]}]
    prototype_gain [dict get $synthesis polynomials] $w
}

# Unscaled bilinear ladder as rows of integrating caps and signed terms
proc ladder::bilinear_rows {elements} {
    dict with elements {}
    set bridge2 [expr {$C2 + 1.0/$L2}]
    set bridge4 [expr {$C4 + 1.0/$L4}]
    set coefficients [dict create input 1.0 self -2.0 bridge2 $bridge2 bridge4 $bridge4 \
        plus_one 1.0 minus_one -1.0 plus_four 4.0 minus_four -4.0]
    set integrating [list \
        [expr {$C1 + $bridge2 - 1.0}] \
        $L2 \
        [expr {$C3 + $bridge2 + $bridge4}] \
        $L4 \
        [expr {$C5 + $bridge4 - 1.0}]]
    list $integrating $coefficients
}

# Build M0 x(n) = M1 x(n-1) + g (u(n) + u(n-1)) from rows
# Terms are {name row source kind coefficient}, integrating caps a list of five.
proc ladder::state_matrices {integrating terms} {
    set m0 {}
    set m1 {}
    for {set k 0} {$k < 5} {incr k} {
        set cf [lindex $integrating $k]
        set row0 [lrepeat 5 0.0]
        set row1 [lrepeat 5 0.0]
        lset row0 $k $cf
        lset row1 $k $cf
        lappend m0 $row0
        lappend m1 $row1
    }
    set g [lrepeat 5 0.0]
    foreach term $terms {
        lassign $term name row source kind coefficient
        set k [expr {$row - 1}]
        set j [expr {$source - 1}]
        switch -- $kind {
            input {
                lset g $k [expr {[lindex $g $k] + $coefficient}]
            }
            free {
                lset m0 $k $j [expr {[lindex $m0 $k $j] - $coefficient}]
            }
            coupling {
                lset m0 $k $j [expr {[lindex $m0 $k $j] - $coefficient}]
                lset m1 $k $j [expr {[lindex $m1 $k $j] - $coefficient}]
            }
            delayed {
                lset m1 $k $j [expr {[lindex $m1 $k $j] + $coefficient}]
            }
            default {error "unknown branch kind $kind"}
        }
    }
    list $m0 $m1 $g
}

# Solve (M0 - M1/z) x = b at z = exp(j theta) for complex b
proc ladder::solve_at {m0 m1 theta b} {
    set zr [expr {cos($theta)}]
    set zi [expr {-sin($theta)}]
    set n [llength $m0]
    set big {}
    for {set k 0} {$k < $n} {incr k} {
        set top {}
        set bottom {}
        set ar_row {}
        set ai_row {}
        for {set j 0} {$j < $n} {incr j} {
            set m [lindex $m1 $k $j]
            lappend ar_row [expr {[lindex $m0 $k $j] - $m*$zr}]
            lappend ai_row [expr {-$m*$zi}]
        }
        lappend big [concat $ar_row [lmap x $ai_row {expr {-$x}}]]
        set lower($k) [concat $ai_row $ar_row]
    }
    for {set k 0} {$k < $n} {incr k} {lappend big $lower($k)}
    set rhs [concat [lmap x $b {lindex $x 0}] [lmap x $b {lindex $x 1}]]
    set x [math::linearalgebra::solveGauss $big $rhs]
    set result {}
    for {set k 0} {$k < $n} {incr k} {
        lappend result [list [lindex $x $k] [lindex $x [expr {$k + $n}]]]
    }
    return $result
}

# Return the states' complex response to vin at frequency f
proc ladder::state_response {matrices frequency} {
    variable pi
    variable rate
    lassign $matrices m0 m1 g
    set theta [expr {2.0*$pi*$frequency/$rate}]
    set factor [list [expr {1.0 + cos($theta)}] [expr {-sin($theta)}]]
    solve_at $m0 $m1 $theta [lmap x $g {cmul [list $x 0.0] $factor}]
}

# Return the output's gain from a unit step injected into integrator k
proc ladder::noise_response {matrices cf k frequency} {
    variable pi
    variable rate
    lassign $matrices m0 m1 g
    set theta [expr {2.0*$pi*$frequency/$rate}]
    set b [lrepeat 5 {0.0 0.0}]
    lset b $k [list $cf 0.0]
    lindex [solve_at $m0 $m1 $theta $b] 4
}

# Return the output's gain from a unit disturbance added to integrator k's output
# Every branch that reads the output sees the disturbance, but the integrating cap
# doesn't store it, so it leaves the state through the branch parts of M0 and M1.
proc ladder::output_response {matrices integrating k frequency} {
    variable pi
    variable rate
    lassign $matrices m0 m1 g
    set theta [expr {2.0*$pi*$frequency/$rate}]
    set cf [lindex $integrating $k]
    set b {}
    for {set row 0} {$row < 5} {incr row} {
        set now [lindex $m0 $row $k]
        set before [lindex $m1 $row $k]
        if {$row == $k} {
            set now [expr {$now - $cf}]
            set before [expr {$before - $cf}]
        }
        # Move the read disturbance to the right, the delayed part through z^-1
        lappend b [list [expr {-$now + $before*cos($theta)}] [expr {-$before*sin($theta)}]]
    }
    set value [lindex [solve_at $m0 $m1 $theta $b] 4]
    # Add the disturbance itself where the output is read
    if {$k == 4} {lset value 0 [expr {[lindex $value 0] + 1.0}]}
    return $value
}

# Scale nodes for equal peak swing, output to unit DC gain
proc ladder::scaled_terms {elements} {
    variable branches
    variable rate
    lassign [bilinear_rows $elements] integrating coefficients
    set terms {}
    foreach {name row source kind key} $branches {
        lappend terms [list $name $row $source $kind [dict get $coefficients $key]]
    }
    set matrices [state_matrices $integrating $terms]

    # Find each state's peak over 0 to fs/2
    set peaks [lrepeat 5 0.0]
    set steps 4000
    for {set i 0} {$i <= $steps} {incr i} {
        set frequency [expr {0.5*$rate*$i/$steps}]
        set k 0
        foreach value [state_response $matrices $frequency] {
            lset peaks $k [expr {max([lindex $peaks $k], [cabs $value])}]
            incr k
        }
    }
    set dc [cabs [lindex [state_response $matrices 0.0] 4]]
    set output_peak [expr {[lindex $peaks 4]/$dc}]
    set swing {}
    for {set k 0} {$k < 4} {incr k} {
        lappend swing [expr {[lindex $peaks $k]/$output_peak}]
    }
    lappend swing $dc

    # Rewrite each term in scaled states
    set scaled {}
    foreach term $terms {
        lassign $term name row source kind coefficient
        set to [lindex $swing [expr {$row - 1}]]
        if {$kind eq "input"} {
            set from 1.0
        } else {
            set from [lindex $swing [expr {$source - 1}]]
        }
        lappend scaled [list $name $row $source $kind [expr {$coefficient*$from/$to}]]
    }
    dict create integrating $integrating terms $scaled swing $swing peaks $peaks
}

# Capacitance of a cap_cmim plate in farads, sides in um
proc ladder::cmim_capacitance {w l {carea ""}} {
    variable cperimeter
    if {$carea eq ""} {set carea $::ladder::carea}
    expr {$carea*$w*$l + 2.0*$cperimeter*($w + $l)}
}

proc ladder::unit_capacitance {} {
    variable unit_side
    cmim_capacitance $unit_side $unit_side
}

# Return {w l} of a plate worth fraction of a unit, snapped to the grid
proc ladder::fraction_plate {fraction} {
    variable grid
    variable carea
    variable cperimeter
    set target [expr {$fraction*[unit_capacitance]}]
    set a [expr {$carea}]
    set b [expr {4.0*$cperimeter}]
    set side [expr {(-$b + sqrt($b*$b + 4.0*$a*$target))/(2.0*$a)}]
    set w [expr {$grid*round($side/$grid)}]
    set l [expr {($target - 2.0*$cperimeter*$w)/($carea*$w + 2.0*$cperimeter)}]
    set l [expr {$grid*round($l/$grid)}]
    list [format %.3f $w] [format %.3f $l]
}

# Split a value in units into whole units and one fractional plate
# Returns {units plate capacitance} or an empty list when the fraction is too small to draw.
proc ladder::quantise {value} {
    variable min_side
    set units [expr {int(floor($value))}]
    set fraction [expr {$value - $units}]
    set unit [unit_capacitance]
    set smallest [expr {[cmim_capacitance $min_side $min_side]/$unit}]
    if {$fraction*$unit < 1e-19} {
        return [list $units {} [expr {$units*$unit}]]
    }
    if {$fraction < $smallest} {return {}}
    set plate [fraction_plate $fraction]
    list $units $plate [expr {$units*$unit + [cmim_capacitance {*}$plate]}]
}

# Size one integrator's row for a scale in units
# Returns a dict of name -> {units plate capacitance} or empty when a value can't be drawn.
proc ladder::size_row {row scale integrating terms} {
    variable tolerance
    set sizes {}
    set cf [lindex $integrating [expr {$row - 1}]]
    set feedback [quantise [expr {$scale*$cf}]]
    if {$feedback eq {}} {return {}}
    dict set sizes f$row $feedback
    foreach term $terms {
        lassign $term name r source kind coefficient
        if {$r != $row} continue
        set size [quantise [expr {$scale*abs($coefficient)}]]
        if {$size eq {}} {return {}}
        set realised [expr {[lindex $size 2]/[lindex $feedback 2]}]
        set ideal [expr {abs($coefficient)/$cf}]
        if {abs($realised/$ideal - 1.0) > $tolerance} {return {}}
        dict set sizes $name $size
    }
    return $sizes
}

# Count units per side, twins twice
proc ladder::row_units {sizes kinds} {
    set total 0.0
    dict for {name size} $sizes {
        set count [expr {[lindex $size 2]/[unit_capacitance]}]
        if {[dict exists $kinds $name] && [dict get $kinds $name] in {input free delayed}} {
            set count [expr {2.0*$count}]
        }
        set total [expr {$total + $count}]
    }
    return $total
}

# Estimate kT/C noise and op-amp loads for row scales in units
# Each switched packet carries about 2kTC (sampling and transfer), and two sides
# add, so a branch gives 4kT C/Cf^2 times its integrator's noise gain.
proc ladder::estimate {scales integrating terms gains} {
    variable hot_kt
    variable adc_sample
    set unit [unit_capacitance]
    set wire [plate_parasitic {0 {}}]
    set plate [expr {[plate_parasitic {1 {}}] - $wire}]
    set loads {}
    foreach scale $scales cf $integrating {
        lappend loads [expr {$wire + $scale*$cf*$plate}]
    }
    lset loads 4 [expr {[lindex $loads 4] + $adc_sample}]
    set noise 0.0
    foreach term $terms {
        lassign $term name row source kind coefficient
        set k [expr {$row - 1}]
        set c [expr {[lindex $scales $k]*abs($coefficient)*$unit}]
        set cf [expr {[lindex $scales $k]*[lindex $integrating $k]*$unit}]
        if {$kind ne "coupling"} {
            set noise [expr {$noise + 4.0*$hot_kt*$c/($cf*$cf)*[lindex $gains $k]}]
        }
        if {$kind eq "input"} continue
        set j [expr {$source - 1}]
        set extra [expr {$wire + $plate*$c/$unit}]
        if {$source != $row} {set extra [expr {$extra + $c}]}
        lset loads $j [expr {[lindex $loads $j] + $extra}]
    }
    list $noise [tcl::mathfunc::max {*}$loads]
}

# Choose each row's smallest capacitor for the lightest op-amp load within the noise budget
proc ladder::choose_minimums {scaled gains} {
    variable noise_budget
    set integrating [dict get $scaled integrating]
    set terms [dict get $scaled terms]
    set smallest {}
    for {set row 1} {$row <= 5} {incr row} {
        set value [lindex $integrating [expr {$row - 1}]]
        foreach term $terms {
            if {[lindex $term 1] == $row} {set value [expr {min($value, abs([lindex $term 4]))}]}
        }
        lappend smallest $value
    }
    set steps {1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.5 4.0}
    set best {}
    foreach a $steps {
        foreach b $steps {
            foreach c $steps {
                foreach d $steps {
                    foreach e $steps {
                        set minimums [list $a $b $c $d $e]
                        set scales [lmap m $minimums s $smallest {expr {$m/$s}}]
                        lassign [estimate $scales $integrating $terms $gains] noise load
                        if {$noise > $noise_budget} continue
                        if {$best eq {} || $load < [lindex $best 1]} {
                            set best [list $minimums $load $noise]
                        }
                    }
                }
            }
        }
    }
    if {$best eq {}} {error "no row scaling meets the kT/C budget"}
    list [lindex $best 0] $smallest [lindex $best 2]
}

# Size every row from its chosen smallest capacitor
proc ladder::size_all {scaled minimums smallest} {
    set integrating [dict get $scaled integrating]
    set terms [dict get $scaled terms]
    set kinds {}
    foreach term $terms {dict set kinds [lindex $term 0] [lindex $term 3]}
    set sizes {}
    set total 0.0
    for {set row 1} {$row <= 5} {incr row} {
        set row_sizes {}
        set base [expr {[lindex $minimums [expr {$row - 1}]]/[lindex $smallest [expr {$row - 1}]]}]
        # Step the row's scale until every capacitor can be drawn within tolerance
        for {set step 0} {$step < 400} {incr step} {
            set row_sizes [size_row $row [expr {$base*(1.0 + 0.0005*$step)}] $integrating $terms]
            if {$row_sizes ne {}} break
        }
        if {$row_sizes eq {}} {error "row $row can't be drawn within tolerance"}
        set sizes [dict merge $sizes $row_sizes]
        set total [expr {$total + [row_units $row_sizes $kinds]}]
    }
    list $sizes $total
}

# Estimate the bottom plate and wire load of a capacitor in farads
proc ladder::plate_parasitic {size} {
    variable unit_side
    variable metal5_area
    variable metal5_perimeter
    variable metal5_enclosure
    variable metal3_area
    variable metal3_perimeter
    variable wire_length
    variable wire_width
    lassign $size units plate
    set plates [lrepeat $units [list $unit_side $unit_side]]
    if {$plate ne {}} {lappend plates $plate}
    set total [expr {$metal3_area*$wire_length*$wire_width + $metal3_perimeter*2.0*($wire_length + $wire_width)}]
    foreach p $plates {
        lassign $p w l
        set w [expr {$w + 2.0*$metal5_enclosure}]
        set l [expr {$l + 2.0*$metal5_enclosure}]
        set total [expr {$total + $metal5_area*$w*$l + $metal5_perimeter*2.0*($w + $l)}]
    }
    return $total
}

# Add summing-node pads and collect the loop bench loads
proc ladder::loop_loads {sizes terms} {
    variable opamp_input
    variable adc_sample
    variable beta_limit
    variable beta_target
    set unit [unit_capacitance]
    set result {}
    for {set row 1} {$row <= 5} {incr row} {
        set feedback [lindex [dict get $sizes f$row] 2]
        set integrating $feedback
        set summing $opamp_input
        set load [plate_parasitic [dict get $sizes f$row]]
        foreach term $terms {
            lassign $term name r source kind coefficient
            set size [dict get $sizes $name]
            set c [lindex $size 2]
            # Self twins sit from output to summing node like the integrating cap
            if {$r == $row && $kind eq "free" && $source == $row} {
                set integrating [expr {$integrating + $c}]
                set load [expr {$load + [plate_parasitic $size]}]
                continue
            }
            if {$r == $row} {
                set summing [expr {$summing + $c}]
            }
            if {$source == $row && $kind ne "input"} {
                set load [expr {$load + $c + [plate_parasitic $size]}]
            }
        }
        if {$row == 5} {set load [expr {$load + $adc_sample}]}
        set beta [expr {$integrating/($integrating + $summing)}]
        set pad 0
        if {$beta > $beta_limit} {
            set pad [expr {int(round(($integrating/$beta_target - $integrating - $summing)/$unit))}]
            set summing [expr {$summing + $pad*$unit}]
            set beta [expr {$integrating/($integrating + $summing)}]
        }
        dict set result $row [dict create cint $integrating csum $summing cload $load beta $beta pad $pad]
    }
    return $result
}

# In-band power gain of each integrator
# Integrate |H|^2 over 0 to fc by Simpson's rule, relative to fs/2. response is a command
# prefix that takes the integrator's index and a frequency.
proc ladder::in_band_gains {response} {
    variable rate
    variable corner
    set steps 2000
    set gains {}
    for {set k 0} {$k < 5} {incr k} {
        set sum 0.0
        for {set i 0} {$i <= $steps} {incr i} {
            set frequency [expr {$corner*$i/$steps}]
            set weight [expr {($i == 0 || $i == $steps) ? 1.0 : (($i % 2) ? 4.0 : 2.0)}]
            set h [{*}$response $k $frequency]
            set sum [expr {$sum + $weight*[cabs $h]**2}]
        }
        set integral [expr {$sum*$corner/$steps/3.0}]
        lappend gains [expr {$integral/(0.5*$rate)}]
    }
    return $gains
}

# In-band noise gain of a charge on each integrator
proc ladder::noise_gains {matrices integrating} {
    return [in_band_gains [list apply {{matrices integrating k frequency} {
        noise_response $matrices [lindex $integrating $k] $k $frequency
    } ::ladder} $matrices $integrating]]
}

# In-band gain of a unit white disturbance on each integrator's output
proc ladder::output_gains {matrices integrating} {
    return [in_band_gains [list ::ladder::output_response $matrices $integrating]]
}

# Sum the twins that leave each summing node at the end of a transfer phase, per side
proc ladder::switched_capacitance {sizes terms} {
    set result {}
    for {set row 1} {$row <= 5} {incr row} {
        set total 0.0
        foreach term $terms {
            lassign $term name r source kind coefficient
            if {$r == $row && $kind in {input free delayed}} {
                set total [expr {$total + [lindex [dict get $sizes $name] 2]}]
            }
        }
        lappend result $total
    }
    return $result
}

# Whole synthesis as one dict
proc ladder::run {} {
    set synthesis [synthesise]
    set scaled [scaled_terms [dict get $synthesis elements]]
    set matrices [state_matrices [dict get $scaled integrating] [dict get $scaled terms]]
    set gains [noise_gains $matrices [dict get $scaled integrating]]
    set output_gains [output_gains $matrices [dict get $scaled integrating]]
    lassign [choose_minimums $scaled $gains] minimums smallest noise
    lassign [size_all $scaled $minimums $smallest] sizes total
    set loads [loop_loads $sizes [dict get $scaled terms]]
    dict set synthesis minimums $minimums
    dict set synthesis ktc_estimate $noise
    dict set synthesis scaled $scaled
    dict set synthesis sizes $sizes
    dict set synthesis total_units $total
    dict set synthesis loads $loads
    dict set synthesis noise_gains $gains
    dict set synthesis output_gains $output_gains
    dict set synthesis switched [switched_capacitance $sizes [dict get $scaled terms]]
    return $synthesis
}

# Format a capacitance in farads for SPICE
proc ladder::farads {value} {
    format %.6e $value
}

# Write one capacitor subcircuit
proc ladder::write_cap {channel name size coefficient kind} {
    lassign $size units plate value
    set unit [unit_capacitance]
    set fraction [expr {$plate eq {} ? 0.0 : [cmim_capacitance {*}$plate]/$unit}]
    puts $channel ""
    if {$kind eq "integrating"} {
        puts $channel [format "* %s, %d units and %.4f unit, %.4f pF, integrating cap" \
            $name $units $fraction [expr {$value*1e12}]]
    } else {
        set natural [expr {$kind eq "delayed" || $kind eq "input" ? 1 : -1}]
        set wiring [expr {$coefficient*$natural > 0 ? "straight" : "crossed"}]
        puts $channel [format "* %s, %d units and %.4f unit, %.4f pF, %s branch, coefficient %+.6f, wiring %s" \
            $name $units $fraction [expr {$value*1e12}] $kind $coefficient $wiring]
    }
    puts $channel ".subckt cap_$name top bot vss"
    for {set i 1} {$i <= $units} {incr i} {
        puts $channel "xunit$i top bot cap_cmim w=13u l=13u"
    }
    if {$plate ne {}} {
        lassign $plate w l
        puts $channel "xfraction top bot cap_cmim w=${w}u l=${l}u"
    }
    puts $channel "xparasitic bot vss cparasitic c=[farads [plate_parasitic $size]]"
    puts $channel ".ends cap_$name"

    # Name each twin
    # The ladder and the twin bench place cap_NAME_a and cap_NAME_b, so that each twin of a
    # double-sampled branch is a capacitor of its own in this file.
    if {$kind in {input free delayed}} {
        foreach twin {a b} {
            puts $channel ".subckt cap_${name}_$twin top bot vss"
            puts $channel "xtwin top bot vss cap_$name"
            puts $channel ".ends cap_${name}_$twin"
        }
    }
}

# Write spice/ladder_caps.spice
proc ladder::write_caps {synthesis path} {
    set sizes [dict get $synthesis sizes]
    set scaled [dict get $synthesis scaled]
    set loads [dict get $synthesis loads]
    set integrating [dict get $scaled integrating]
    set unit [unit_capacitance]
    set channel [open $path w]
    puts $channel "* Ladder capacitors, generated by synthesis/ladder.tcl, do not edit"
    puts $channel "* One capacitor per subcircuit and side. Each twin of a double-sampled branch NAME is"
    puts $channel "* cap_NAME_a, transferring on phase 1, or cap_NAME_b, on phase 2."
    puts $channel "* Whole units are 13 um cap_cmim squares of [format %.4f [expr {$unit*1e15}]] fF at tt,"
    puts $channel "* and a fractional plate is sized with cap_cmim's perimeter term (CJSW 40e-18 per um)."
    puts $channel "* A coefficient c means Cf D v = c x for its branch kind. Delay-free and unswitched"
    puts $channel "* branches invert by nature, delayed and input branches do not, so wiring says whether"
    puts $channel "* the differential pair is crossed. Bottom-plate estimates take the Metal5 plate 0.6 um"
    puts $channel "* beyond the MIM and 150 um of 0.5 um Metal3 wire, from the kit's Magic extraction rules."
    puts $channel "* Each row's impedance is set for the lightest op-amp load whose kT/C estimate stays"
    puts $channel "* within [format %.2e [set ladder::noise_budget]] V2 differential at 125 C (estimate [format %.3e [dict get $synthesis ktc_estimate]] V2)."
    puts $channel "* Total [format %.1f [dict get $synthesis total_units]] units per side, twins counted twice, pads excluded."

    # Integrating caps
    for {set row 1} {$row <= 5} {incr row} {
        write_cap $channel f$row [dict get $sizes f$row] 1.0 integrating
    }

    # Branches
    foreach term [dict get $scaled terms] {
        lassign $term name row source kind coefficient
        write_cap $channel $name [dict get $sizes $name] \
            [expr {$coefficient/[lindex $integrating [expr {$row - 1}]]}] $kind
    }

    # Pads
    for {set row 1} {$row <= 5} {incr row} {
        set pad [dict get $loads $row pad]
        puts $channel ""
        if {$pad == 0} {
            puts $channel "* p$row, no pad because the feedback factor is below 0.3 without one"
            puts $channel ".subckt cap_p$row top bot vss"
        } else {
            puts $channel [format "* p%d, %d units, %.4f pF, pad from summing node to vss" \
                $row $pad [expr {$pad*$unit*1e12}]]
            puts $channel ".subckt cap_p$row top bot vss"
            for {set i 1} {$i <= $pad} {incr i} {
                puts $channel "xunit$i top bot cap_cmim w=13u l=13u"
            }
        }
        puts $channel ".ends cap_p$row"
    }

    # Loop bench loads
    puts $channel ""
    puts $channel "* Loop bench loads per side in the transfer phase. cint includes the self twin"
    puts $channel "* (t1, t5) that connects output to summing node. csum includes an op-amp input"
    puts $channel "* capacitance of 0.3 pF. cload5 includes the ADC's 1 pF sampling capacitor."
    for {set row 1} {$row <= 5} {incr row} {
        set load [dict get $loads $row]
        puts $channel [format "* I%d feedback factor %.3f" $row [dict get $load beta]]
        puts $channel ".param cint$row=[farads [dict get $load cint]]"
        puts $channel ".param csum$row=[farads [dict get $load csum]]"
        puts $channel ".param cload$row=[farads [dict get $load cload]]"
    }
    close $channel
}

# Write synthesis/noise_gains.txt
proc ladder::write_noise {synthesis path} {
    set sizes [dict get $synthesis sizes]
    set gains [dict get $synthesis noise_gains]
    set output_gains [dict get $synthesis output_gains]
    set switched [dict get $synthesis switched]
    set loads [dict get $synthesis loads]
    set channel [open $path w]
    puts $channel "# Noise gains, generated by synthesis/ladder.tcl, do not edit"
    puts $channel "#"
    puts $channel "# gain k G is (1/(fs/2)) times the integral over 0 to 10 MHz of |H_k|^2 df, where H_k"
    puts $channel "# is the transfer from a unit white disturbance added to integrator k's state each"
    puts $channel "# sample (a charge Cf times the disturbance, so it is integrated) to the filter output,"
    puts $channel "# whose DC gain from vin is 1. A white sequence of variance v gives v G in band."
    puts $channel "#"
    puts $channel "# output k G' is the same for a unit white disturbance added to integrator k's output"
    puts $channel "# voltage only, as every branch reading that output sees it (and the filter output"
    puts $channel "# itself for k = 5), without charge on the integrating cap. An op-amp's output noise"
    puts $channel "# at the end of its transfer phase enters this way."
    puts $channel "#"
    puts $channel "# integrating k Cf, switched k Csw and beta k b give per side the integrating cap, the"
    puts $channel "# twins that leave the summing node at the end of the phase and the feedback factor."
    puts $channel "# The summing node carries b times the output noise e, so the leaving twins carry away"
    puts $channel "# Csw b e, a state disturbance of (Csw b/Cf) e that takes the gain G."
    puts $channel "#"
    puts $channel "# capacitor NAME k C C/Cf^2 gives the capacitance per side in F and the factor in 1/F"
    puts $channel "# that turns a sampled charge variance kT C into a variance at integrator k's output"
    puts $channel "# (kT times the factor). A switched branch delivers one packet per sample and side,"
    puts $channel "# with about 2kTC of charge noise from sampling and transfer, so the in-band kT/C"
    puts $channel "# variance at the differential output is the sum of 4 kT factor G over the list"
    puts $channel [format "# (%.3e V2 at 125 C). Integrating caps, couplings and pads are unswitched and not listed." \
        [dict get $synthesis ktc_estimate]]
    for {set k 1} {$k <= 5} {incr k} {
        puts $channel [format "gain %d %.6e" $k [lindex $gains [expr {$k - 1}]]]
    }
    for {set k 1} {$k <= 5} {incr k} {
        puts $channel [format "output %d %.6e" $k [lindex $output_gains [expr {$k - 1}]]]
    }
    for {set k 1} {$k <= 5} {incr k} {
        puts $channel [format "integrating %d %.6e" $k [lindex [dict get $sizes f$k] 2]]
        puts $channel [format "switched %d %.6e" $k [lindex $switched [expr {$k - 1}]]]
        puts $channel [format "beta %d %.6f" $k [dict get $loads $k beta]]
    }
    foreach term [dict get $synthesis scaled terms] {
        lassign $term name row source kind coefficient
        if {$kind eq "coupling"} continue
        set c [lindex [dict get $sizes $name] 2]
        set cf [lindex [dict get $sizes f$row] 2]
        puts $channel [format "capacitor %s %d %.6e %.6e" $name $row $c [expr {$c/$cf**2}]]
    }
    close $channel
}

# Parse spice/ladder_caps.spice into name -> {capacitance coefficient}
proc ladder::parse_caps {path {carea ""}} {
    variable branches
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {![string match "*generated by synthesis/ladder.tcl*" [lindex $lines 0]]} {
        error "$path does not start with the generator line"
    }
    set caps {}
    set current {}
    set coefficient {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            if {[regexp {^\* (\w+),.*coefficient ([-+0-9.eE]+)} $line -> name value]} {
                set coefficient [list $name $value]
            }
            continue
        }
        if {[regexp {^\.subckt cap_(\w+) top bot vss$} $line -> name]} {
            if {$current ne {}} {error "line $number opens $name inside cap_$current"}
            set current $name
            set total 0.0
            continue
        }
        if {[regexp {^\.ends cap_(\w+)$} $line -> name]} {
            if {$name ne $current} {error "line $number closes $name, not $current"}
            set value {}
            if {[lindex $coefficient 0] eq $name} {set value [lindex $coefficient 1]}
            dict set caps $name [list $total $value]
            set current {}
            continue
        }
        if {[regexp {^\.param \w+=[-+0-9.eE]+$} $line]} continue
        if {$current eq {}} {error "line $number is outside every subcircuit: $line"}
        if {[regexp {^x\w+ top bot cap_cmim w=([0-9.]+)u l=([0-9.]+)u$} $line -> w l]} {
            set total [expr {$total + [cmim_capacitance $w $l $carea]}]
            continue
        }
        if {[regexp {^x\w+ bot vss cparasitic c=[-+0-9.eE]+$} $line]} continue
        if {[regexp {^xtwin top bot vss cap_(\w+)$} $line -> twin]} {
            if {![dict exists $caps $twin]} {error "line $number copies $twin before it is written"}
            set total [expr {$total + [lindex [dict get $caps $twin] 0]}]
            continue
        }
        error "line $number is not understood: $line"
    }
    if {$current ne {}} {error "cap_$current is never closed"}

    # Check every name
    set required {in f1 f2 f3 f4 f5 p1 p2 p3 p4 p5}
    foreach {name row source kind key} $branches {lappend required $name}
    foreach name $required {
        if {![dict exists $caps $name]} {error "$path has no cap_$name"}
        if {[string match {[fp]*} $name]} continue
        if {[lindex [dict get $caps $name] 1] eq {}} {error "cap_$name has no coefficient"}
        if {[lindex [dict get $caps $name] 0] <= 0.0} {error "cap_$name is empty"}
    }
    return $caps
}

# Build the realised network from parsed capacitors
proc ladder::realised_matrices {caps} {
    variable branches
    set integrating {}
    for {set row 1} {$row <= 5} {incr row} {
        lappend integrating [lindex [dict get $caps f$row] 0]
    }
    set terms {}
    foreach {name row source kind key} $branches {
        lassign [dict get $caps $name] value coefficient
        set sign [expr {$coefficient < 0 ? -1.0 : 1.0}]
        lappend terms [list $name $row $source $kind [expr {$sign*$value}]]
    }
    state_matrices $integrating $terms
}

# Regenerate both files under a folder
proc ladder::generate {root} {
    set synthesis [run]
    file mkdir [file join $root spice] [file join $root synthesis]
    write_caps $synthesis [file join $root spice ladder_caps.spice]
    write_noise $synthesis [file join $root synthesis noise_gains.txt]
    return $synthesis
}

# Report the design as it runs
proc ladder::report {synthesis} {
    variable pi
    variable rate
    set design [dict get $synthesis design]
    puts [format "ladder: modulus %.6f, k1 %.6e" [dict get $design k] [dict get $design k1]]
    dict for {name value} [dict get $synthesis elements] {
        puts [format "ladder: %s %.6f" $name $value]
    }
    set scale [dict get $synthesis frequency_scale]
    foreach pole [dict get $design poles] {
        lassign $pole re im
        set w [expr {hypot($re, $im)*$scale}]
        set q [expr {$im == 0.0 ? 0.5 : hypot($re, $im)/(-2.0*$re)}]
        puts [format "ladder: pole %.3f MHz prewarped, Q %.3f" [expr {$w*$rate/$pi/1e6}] $q]
    }
    foreach zero [dict get $design zeros] {
        set w [expr {$zero*$scale}]
        puts [format "ladder: zero %.3f MHz prewarped, %.3f MHz" \
            [expr {$w*$rate/$pi/1e6}] [expr {atan($w)*$rate/$pi/1e6}]]
    }
    foreach frequency {9e6 10e6 12.5e6 13e6} {
        puts [format "ladder: loss %.3f dB at %.1f MHz" \
            [expr {-20.0*log10([reference_gain $synthesis $frequency])}] [expr {$frequency/1e6}]]
    }
    puts [format "ladder: %.1f units per side, smallest capacitors %s units" \
        [dict get $synthesis total_units] [dict get $synthesis minimums]]
    puts [format "ladder: kT/C estimate %.3e V2 differential at 125 C" [dict get $synthesis ktc_estimate]]
    dict for {row load} [dict get $synthesis loads] {
        puts [format "ladder: I%d feedback factor %.3f, pad %d units, load %.3f pF" $row \
            [dict get $load beta] [dict get $load pad] [expr {[dict get $load cload]*1e12}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $argv] > 0} {set root [file normalize [lindex $argv 0]]}
    puts "ladder: writing under $root"
    ladder::report [ladder::generate $root]
}
