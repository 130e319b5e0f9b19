# Integrator core devices

# Sourced by intcore.tcl after the array. Draws the op-amp's and cmfb's devices in
# two bands right of the array, each a row of devices under a channel of Metal5
# tracks, one track for each of the band's nets. Each terminal is strapped on
# Metal3 across its fingers and rises on its own Metal4 line to its net's track.
# Nets of both bands join on Metal4 lines in a column at the centre line.

# Geometry
set track_pitch 1.5       ;# Metal5 track pitch
set track_width 0.6
set line_pitch 1.0        ;# Metal4 rising lines inside a device's slot
set slot_gap 4.0          ;# between device slots, clears wells and rings
set same_gap 2.0          ;# between FETs of one type, whose wells or rings may come closer
set riser_x [expr {$right_edge + 0.8}]     ;# sump and sumn risers, clear of the ring's plates
set rows_start [expr {$right_edge + 12.0}] ;# left end of the rails, clear of the risers' islands

# Placement
# Lower band, from the centre outwards: the first stage, the cm1 groups of cmfb
# beside the first-stage loads they control, then the output stage. The right
# half mirrors the left, device for device, about the input pair at the centre.
set lower_left {
    xop/XMCP1 xop/XMCN1 xop/XML1
    xcm/XCCM1AN xcm/XS21 xcm/XS22 xcm/XS23 xcm/XS24
    xcm/XCCM1BN xcm/XS29 xcm/XS30 xcm/XS31 xcm/XS32
    xop/XMD1 xop/XMC1 xop/XML3
}
set lower_right {
    xop/XMCP2 xop/XMCN2 xop/XML2
    xcm/XCCM1AP xcm/XS17 xcm/XS18 xcm/XS19 xcm/XS20
    xcm/XCCM1BP xcm/XS25 xcm/XS26 xcm/XS27 xcm/XS28
    xop/XMD2 xop/XMC2 xop/XML4
}
# Upper band: compensation and the cm2 groups of cmfb, mirrored about the column
# of joining lines, then the bias devices beyond both halves, the current input's
# mirrors and the cascode biases left, the tail and the cmfb targets right.
set upper_left {
    xop/XRZ1 xop/XCC1
    xcm/XCCM2AP xcm/XS1 xcm/XS2 xcm/XS3 xcm/XS4
    xcm/XCCM2BP xcm/XS9 xcm/XS10 xcm/XS11 xcm/XS12
}
set upper_right {
    xop/XRZ2 xop/XCC2
    xcm/XCCM2AN xcm/XS5 xcm/XS6 xcm/XS7 xcm/XS8
    xcm/XCCM2BN xcm/XS13 xcm/XS14 xcm/XS15 xcm/XS16
}
set upper_start {
    xop/XMB0 xop/XMB1 xop/XMB2 xop/XMPB1 xop/XMPB2 xop/XMPB3 xop/XRCP
    xop/XMPB4 xop/XMNB4 xop/XRCN
}
set upper_end {
    xop/XMT xop/XMPB5 xop/XMNB5 xop/XMNB6 xop/XMPB7 xop/XMNB7 xop/XMPB8 xop/XMNB8
}

# Track order
# Each pair takes the two tracks either side of the lower channel's middle, the
# first above, so that the two sides see like neighbours.
set track_pairs {
    {sump sumn} {vdd vss} {outp outn} {o1p o1n} {xop/x1n xop/x1p} {xop/y1n xop/y1p}
    {xop/zp xop/zn} {xcm/cm1an xcm/cm1ap} {xcm/cm1acn xcm/cm1acp}
    {xcm/cm1bn xcm/cm1bp} {xcm/cm1bcn xcm/cm1bcp} {xcm/cm2ap xcm/cm2an}
    {xcm/cm2acp xcm/cm2acn} {xcm/cm2bp xcm/cm2bn} {xcm/cm2bcp xcm/cm2bcn}
}

# Parse the netlist
source [file join $layout_dir netlist.tcl]
netlist::parse $netlist_text subckt_ports subckt_lines
foreach needed {intcore opamp cmfb} {
    if {![info exists subckt_lines($needed)]} {
        puts stderr "intcore: the netlist has no subcircuit $needed"
        exit 1
    }
}

# Turn a SPICE length into um
proc microns {value} {
    if {[regexp {^([-0-9.eE+]+)u$} $value -> number]} { return [expr {double($number)}] }
    if {[regexp {^([-0-9.eE+]+)n$} $value -> number]} { return [expr {$number / 1000.0}] }
    return [expr {$value * 1e6}]
}

# Flatten the op-amp and cmfb into the core's nets
# Inner nets keep the instance name as a prefix.
set devices {}
foreach words $subckt_lines(intcore) {
    lassign [netlist::split_instance $words] name nets model params
    if {$model ni {opamp cmfb}} continue
    set map [dict create]
    foreach port $subckt_ports($model) net $nets { dict set map $port $net }
    foreach inner $subckt_lines($model) {
        lassign [netlist::split_instance $inner] dname dnets dmodel dparams
        set mapped {}
        foreach net $dnets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } else {
                lappend mapped "$name/$net"
            }
        }
        lappend devices [list "$name/$dname" $dmodel $mapped $dparams]
    }
}
puts "intcore: [llength $devices] devices from the op-amp and cmfb"

# Size each device
# A FET's half width and half height follow the kit generator's fixed box:
# finger pitch l + 0.38 um, 0.51 um beyond the end stripes, 0.59 um beyond the fingers.
proc fet_shape {params} {
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    set nf [expr {$ng * $m}]
    set finger [expr {$w / $ng}]
    set pitch [expr {$l + 0.38}]
    set half_w [expr {$nf / 2.0 * $pitch + 0.51}]
    set half_h [expr {$finger / 2.0 + 0.59}]
    return [list $finger $l $nf $pitch $half_w $half_h]
}

# Find a device by name
set by_name [dict create]
foreach device $devices { dict set by_name [lindex $device 0] $device }
proc device {name} {
    global by_name
    if {![dict exists $by_name $name]} {
        puts stderr "intcore: the placement names $name, which the netlist lacks"
        exit 1
    }
    return [dict get $by_name $name]
}

# Pair the input devices
# The two input devices are drawn as one interdigitated device, two fingers at a
# time in the order ABBA, so that they share one centroid.
set pair [list [device xop/XMI1] [device xop/XMI2]]

# Check that each device is placed once
set placed [concat $lower_left $lower_right $upper_left $upper_start $upper_right $upper_end xop/XMI1 xop/XMI2]
foreach device $devices {
    set name [lindex $device 0]
    set times [llength [lsearch -all -exact $placed $name]]
    if {$times != 1} {
        puts stderr "intcore: $name is placed $times times"
        exit 1
    }
}
if {[llength $lower_left] != [llength $lower_right] || [llength $upper_left] != [llength $upper_right]} {
    puts stderr "intcore: a band's halves differ in length"
    exit 1
}

# Nets a device reaches on tracks
proc device_nets {device} {
    lassign $device name model nets params
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos { return [lrange $nets 0 2] }
        cap_cmim { return [lrange $nets 0 1] }
        rppd { return [lrange $nets 0 1] }
    }
    puts stderr "intcore: no drawing for model $model of $name"
    exit 1
}

# Width of a device's slot
proc slot_width {device} {
    global line_pitch
    lassign $device name model nets params
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            lassign [fet_shape $params] finger l nf pitch half_w half_h
            return [expr {max(2 * $half_w, 3 * $line_pitch + 0.5)}]
        }
        cap_cmim { return [expr {[microns [dict get $params w]] + 1.2 + 7.5}] }
        rppd { return [expr {[microns [dict get $params w]] + 1.12 + 3.0}] }
    }
}

# Height of a device
proc device_height {device} {
    lassign $device name model nets params
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos { return [expr {2 * [lindex [fet_shape $params] 5]}] }
        cap_cmim { return [expr {[microns [dict get $params l]] + 1.2}] }
        rppd { return [expr {[microns [dict get $params l]] + 1.98}] }
    }
}

# Nets of each band
# Rails tap vdd and vss in both bands. The lower band also takes the summing nodes
# from the array, and the vss track joins the dummies' ring.
set band_nets(lower) {sump sumn vdd vss}
set band_nets(upper) {vdd vss}
foreach name [concat $lower_left $lower_right xop/XMI1 xop/XMI2] {
    foreach net [device_nets [device $name]] {
        if {$net ni $band_nets(lower)} { lappend band_nets(lower) $net }
    }
}
foreach name [concat $upper_left $upper_start $upper_right $upper_end] {
    foreach net [device_nets [device $name]] {
        if {$net ni $band_nets(upper)} { lappend band_nets(upper) $net }
    }
}
set shared {}
foreach net $band_nets(lower) {
    if {$net in $band_nets(upper)} { lappend shared $net }
}
puts "intcore: [llength $band_nets(lower)] nets in the lower band, [llength $band_nets(upper)] in the upper, [llength $shared] in both"

# Order a band's nets by the pairs, then the rest
proc ordered {nets} {
    global track_pairs
    set order {}
    foreach pair $track_pairs {
        lassign $pair a b
        if {$a in $nets && $b in $nets} { lappend order $pair }
    }
    set flat [concat {*}$order]
    foreach net $nets {
        if {$net ni $flat} { lappend order [list $net] }
    }
    return $order
}

# Joining lines
# Pairs sit either side of the centre line, the rest alternate outwards.
set joiner_order [ordered $shared]
set joiners [dict create]
set joiner_left 0
set joiner_right 0
foreach group $joiner_order {
    if {[llength $group] == 2 || $joiner_left <= $joiner_right} {
        dict set joiners [lindex $group 0] [expr {-($joiner_left + 0.5) * $line_pitch}]
        incr joiner_left
        set group [lrange $group 1 end]
    }
    foreach net $group {
        dict set joiners $net [expr {($joiner_right + 0.5) * $line_pitch}]
        incr joiner_right
    }
}
set joiner_half [expr {max($joiner_left, $joiner_right) * $line_pitch}]

# The input pair's slot
# The pair's lines stand at the slot's two ends, side A left and side B right,
# and the joining lines pass between them.
set pair_shape [fet_shape [lindex [lindex $pair 0] 3]]
set pair_device_w [expr {2 * [lindex $pair_shape 2] * [lindex $pair_shape 3] + 1.02}]
set pair_width [expr {max($pair_device_w + 2.0, 2 * $joiner_half + 12.0)}]

# Tracks
# The lower channel's middle sits at the array's middle, so that sump and sumn
# rise equally far from their buses.
set lower_middle [expr {$pitch * ($rows + 2) / 2.0}]
set tracks(lower) [dict create]
set tracks(upper) [dict create]
set above 0
set below 0
foreach group [ordered $band_nets(lower)] {
    if {[llength $group] == 2 || $above <= $below} {
        dict set tracks(lower) [lindex $group 0] [expr {$lower_middle + ($above + 0.5) * $track_pitch}]
        incr above
        set group [lrange $group 1 end]
    }
    foreach net $group {
        dict set tracks(lower) $net [expr {$lower_middle - ($below + 0.5) * $track_pitch}]
        incr below
    }
}
set lower_top [expr {$lower_middle + ($above - 0.5) * $track_pitch}]
set lower_bottom [expr {$lower_middle - ($below - 0.5) * $track_pitch}]

# Rows and rails
set tallest(lower) 0.0
foreach name [concat $lower_left $lower_right] {
    set tallest(lower) [expr {max($tallest(lower), [device_height [device $name]])}]
}
set tallest(lower) [expr {max($tallest(lower), 2 * [lindex $pair_shape 5])}]
set tallest(upper) 0.0
foreach name [concat $upper_left $upper_start $upper_right $upper_end] {
    set tallest(upper) [expr {max($tallest(upper), [device_height [device $name]])}]
}
set vdd_high(lower) [expr {$lower_bottom - 3.0}]
set vdd_low(lower) [expr {$vdd_high(lower) - 2.0}]
set bottom(lower) [expr {$vdd_low(lower) - 3.0 - $tallest(lower)}]
set vss_high(lower) [expr {$bottom(lower) - 2.0}]
set vss_low(lower) [expr {$vss_high(lower) - 2.0}]
set vss_low(upper) [expr {$lower_top + 3.0}]
set vss_high(upper) [expr {$vss_low(upper) + 2.0}]
set bottom(upper) [expr {$vss_high(upper) + 2.0}]
set vdd_low(upper) [expr {$bottom(upper) + $tallest(upper) + 3.0}]
set vdd_high(upper) [expr {$vdd_low(upper) + 2.0}]
set index 0
foreach group [ordered $band_nets(upper)] {
    foreach net $group {
        dict set tracks(upper) $net [expr {$vdd_high(upper) + 3.0 + $index * $track_pitch}]
        incr index
    }
}

# Select the band being drawn
proc select_band {name} {
    global band row_bottom vss_rail_high vdd_rail_low bottom vss_high vdd_low
    set band $name
    set row_bottom $bottom($name)
    set vss_rail_high $vss_high($name)
    set vdd_rail_low $vdd_low($name)
}

# A net's track in the band being drawn
proc track_of {net} {
    global tracks band
    if {![dict exists $tracks($band) $net]} {
        puts stderr "intcore: net $net has no track in the $band band"
        exit 1
    }
    return [dict get $tracks($band) $net]
}

# Widen a net's track span to reach x
set spans(lower) [dict create]
set spans(upper) [dict create]
proc reach {net x} {
    global spans band
    if {[dict exists $spans($band) $net]} {
        lassign [dict get $spans($band) $net] low high
        dict set spans($band) $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans($band) $net [list $x $x]
    }
}

# Raise a terminal on Metal4 from a Metal3 strap at y to its net's track
proc rise {x y net} {
    reach $net $x
    set top [track_of $net]
    rect metal4 [expr {$x - 0.2}] [expr {min($y, $top) - 0.3}] [expr {$x + 0.2}] [expr {max($y, $top) + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.2}] [expr {$top - 0.3}] [expr {$x + 0.2}] [expr {$top + 0.3}]
}

# Strap stripes at x positions on Metal3 at height y, out to the rising line at lx
proc strap {xs y lx} {
    set low [expr {min($lx, [tcl::mathfunc::min {*}$xs])}]
    set high [expr {max($lx, [tcl::mathfunc::max {*}$xs])}]
    rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
}

# Tie a ring to a rail on Metal1 at x
proc tie {x from to} {
    rect metal1 [expr {$x - 0.3}] [expr {min($from, $to)}] [expr {$x + 0.3}] [expr {max($from, $to)}]
}

# Draw one FET
# Stripes alternate between the generator's D (even) and S (odd) positions. A
# mirrored slot puts the device and its lines at its right end.
proc draw_fet {name model nets params x0 width mirrored} {
    global row_bottom vss_rail_high vdd_rail_low line_pitch
    lassign $nets d g s b
    lassign [fet_shape $params] finger l nf pitch half_w half_h
    set step $line_pitch
    set lx [expr {$x0 + 0.5}]
    if {$mirrored} {
        set x0 [expr {$x0 + $width - 2 * $half_w}]
        set step [expr {-$line_pitch}]
        set lx [expr {$x0 + 2 * $half_w - 0.5}]
    }
    set cx [expr {$x0 + $half_w}]
    set cy [expr {$row_bottom + $half_h}]
    box [expr {$x0}]um [expr {$row_bottom}]um [expr {$x0}]um [expr {$row_bottom}]um
    magic::gencell sg13g2::$model [string map {/ _} $name] w $finger l $l nf $nf guard 1 conn_gates 1 viasrc 70 viadrn 70
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} { lappend drains $x } else { lappend sources $x }
    }
    # Place the rising lines inside the slot
    set gate_y [expr {$cy + $finger / 2.0 + 0.22}]
    set gate_x [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    if {$mirrored} { set gate_x [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}] }
    rect via2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
    rect metal3 [expr {min($gate_x, $lx) - 0.2}] [expr {$gate_y - 0.2}] [expr {max($gate_x, $lx) + 0.2}] [expr {$gate_y + 0.2}]
    rise $lx $gate_y $g
    set lx [expr {$lx + $step}]
    strap $drains [expr {$cy + $finger / 5.0}] $lx
    rise $lx [expr {$cy + $finger / 5.0}] $d
    set lx [expr {$lx + $step}]
    strap $sources [expr {$cy - $finger / 5.0}] $lx
    rise $lx [expr {$cy - $finger / 5.0}] $s
    # Tie the ring to its rail
    if {$model eq "sg13_lv_nmos"} {
        if {$b ne "vss"} { puts stderr "intcore: $name has its bulk on $b, not vss"; exit 1 }
        tie $cx $vss_rail_high [expr {$row_bottom + 0.04}]
    } else {
        if {$b ne "vdd"} { puts stderr "intcore: $name has its bulk on $b, not vdd"; exit 1 }
        tie $cx [expr {$row_bottom + 2 * $half_h - 0.04}] $vdd_rail_low
    }
}

# Draw the interdigitated input pair
# Side A's lines stand at the slot's left end, side B's mirror them at the right
# end, and the tail rises at both ends.
proc draw_pair {first second x0 width} {
    global row_bottom vdd_rail_low line_pitch
    lassign $first name_a model nets_a params
    lassign $second name_b model nets_b params_b
    lassign $nets_a drain_a gate_a tail bulk
    lassign $nets_b drain_b gate_b tail_b bulk_b
    if {$tail ne $tail_b || $bulk ne "vdd" || $bulk_b ne "vdd" || $params ne $params_b} {
        puts stderr "intcore: the input pair does not share its tail, bulk and sizes"
        exit 1
    }
    lassign [fet_shape $params] finger l nf pitch half_w half_h
    # Both devices in one generator call, twice the fingers
    set nf [expr {2 * $nf}]
    set half_w [expr {$nf / 2.0 * $pitch + 0.51}]
    set cx [expr {$x0 + $width / 2.0}]
    set cy [expr {$row_bottom + $half_h}]
    set dx [expr {$cx - $half_w}]
    box [expr {$dx}]um [expr {$row_bottom}]um [expr {$dx}]um [expr {$row_bottom}]um
    magic::gencell sg13g2::$model input_pair w $finger l $l nf $nf guard 1 conn_gates 0 viasrc 70 viadrn 70
    # Group g of two fingers uses stripes 2g to 2g+2, its drain in the middle
    set order {A B B A}
    set tails {}
    set drains(A) {}
    set drains(B) {}
    set gates(A) {}
    set gates(B) {}
    for {set g 0} {$g < $nf / 2} {incr g} {
        set side [lindex $order [expr {$g % 4}]]
        lappend drains($side) [expr {$cx + (2 * $g + 1 - $nf / 2.0) * $pitch}]
        lappend gates($side) [expr {$cx + (2 * $g + 0.5 - $nf / 2.0) * $pitch}]
        lappend gates($side) [expr {$cx + (2 * $g + 1.5 - $nf / 2.0) * $pitch}]
    }
    for {set k 0} {$k <= $nf} {incr k 2} { lappend tails [expr {$cx + ($k - $nf / 2.0) * $pitch}] }
    # Grow the generator's lone gate pads to Metal2's minimum area
    foreach x [concat $gates(A) $gates(B)] {
        rect metal2 [expr {$x - 0.15}] [expr {$cy + $finger / 2.0 + 0.075}] [expr {$x + 0.15}] [expr {$cy + $finger / 2.0 + 0.6}]
        rect metal2 [expr {$x - 0.15}] [expr {$cy - $finger / 2.0 - 0.6}] [expr {$x + 0.15}] [expr {$cy - $finger / 2.0 - 0.075}]
    }
    # Gates of A on the top contacts out to the left, of B on the bottom ones out to the right
    set left [expr {$x0 + 0.5}]
    set right [expr {$x0 + $width - 0.5}]
    foreach side {A B} net [list $gate_a $gate_b] sign {1 -1} lx [list $left $right] {
        set y [expr {$cy + $sign * ($finger / 2.0 + 0.22)}]
        foreach x $gates($side) {
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        set xs [concat $gates($side) $lx]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
        rise $lx $y $net
    }
    # Drains on their own heights, each out to its side's end
    set left [expr {$left + $line_pitch}]
    set right [expr {$right - $line_pitch}]
    foreach side {A B} net [list $drain_a $drain_b] fraction {0.1 0.25} lx [list $left $right] {
        set y [expr {$cy + $finger * $fraction}]
        strap $drains($side) $y $lx
        rise $lx $y $net
    }
    set left [expr {$left + $line_pitch}]
    set right [expr {$right - $line_pitch}]
    set y [expr {$cy - $finger / 5.0}]
    strap $tails $y $left
    strap $tails $y $right
    rise $left $y $tail
    rise $right $y $tail
    tie $cx [expr {$row_bottom + 2 * $half_h - 0.04}] $vdd_rail_low
}

# Draw one MIM capacitor
# The bottom plate rises from its middle. The top plate leaves on a TopMetal1 tab to the
# right, drops through TopVia1 onto a Metal5 island and rises from there.
proc draw_cap {name nets params x0} {
    global row_bottom
    lassign $nets top bottom
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    set half_w [expr {$w / 2.0 + 0.6}]
    set cx [expr {$x0 + $half_w}]
    set cy [expr {$row_bottom + $l / 2.0 + 0.6}]
    place_cap [string map {/ _} $name] $cx $cy $w $l
    set right [expr {$cx + $half_w}]
    rect metal6 $cx [expr {$cy - 2}] [expr {$right + 5.5}] [expr {$cy + 2}]
    rect metal5 [expr {$right + 1.5}] [expr {$cy - 2}] [expr {$right + 7.5}] [expr {$cy + 2}]
    rect via5 [expr {$right + 2.5}] [expr {$cy - 1}] [expr {$right + 4.5}] [expr {$cy + 1}]
    set lx [expr {$right + 6.6}]
    set ty [track_of $top]
    rect via4 [expr {$lx - 0.2}] [expr {$cy - 0.3}] [expr {$lx + 0.2}] [expr {$cy + 0.3}]
    rect metal4 [expr {$lx - 0.2}] [expr {min($cy, $ty) - 0.3}] [expr {$lx + 0.2}] [expr {max($cy, $ty) + 0.3}]
    rect via4 [expr {$lx - 0.2}] [expr {$ty - 0.3}] [expr {$lx + 0.2}] [expr {$ty + 0.3}]
    reach $top $lx
    set bx [expr {$cx - 2.0}]
    set by [track_of $bottom]
    rect via4 [expr {$bx - 0.2}] [expr {$cy - 0.3}] [expr {$bx + 0.2}] [expr {$cy + 0.3}]
    rect metal4 [expr {$bx - 0.2}] [expr {min($cy, $by) - 0.3}] [expr {$bx + 0.2}] [expr {max($cy, $by) + 0.3}]
    rect via4 [expr {$bx - 0.2}] [expr {$by - 0.3}] [expr {$bx + 0.2}] [expr {$by + 0.3}]
    reach $bottom $bx
}

# Draw one rppd resistor
# Its ends are Metal2 pads at l/2 + 0.28 um from its middle, its ring ties to vss.
proc draw_resistor {name nets params x0} {
    global row_bottom vss_rail_high line_pitch
    lassign $nets plus minus b
    if {$b ne "vss"} { puts stderr "intcore: $name has its bulk on $b, not vss"; exit 1 }
    set w [microns [dict get $params w]]
    set l [microns [dict get $params l]]
    set half_w [expr {$w / 2.0 + 0.56}]
    set half_h [expr {$l / 2.0 + 0.99}]
    set cx [expr {$x0 + $half_w}]
    set cy [expr {$row_bottom + $half_h}]
    box [expr {$x0}]um [expr {$row_bottom}]um [expr {$x0}]um [expr {$row_bottom}]um
    magic::gencell sg13g2::rppd [string map {/ _} $name] w $w l $l bar 0
    set lx [expr {$x0 + 2 * $half_w + 1.0}]
    foreach net [list $plus $minus] sign {1 -1} {
        set y [expr {$cy + $sign * ($l / 2.0 + 0.28)}]
        rect via2 [expr {$cx - 0.2}] [expr {$y - 0.15}] [expr {$cx + 0.2}] [expr {$y + 0.15}]
        rect metal3 [expr {$cx - 0.3}] [expr {$y - 0.2}] [expr {$lx + 0.2}] [expr {$y + 0.2}]
        rise $lx $y $net
        set lx [expr {$lx + $line_pitch}]
    }
    tie $cx $vss_rail_high [expr {$row_bottom + 0.04}]
}

# Draw one device in its slot
proc draw_device {name x0 width mirrored} {
    lassign [device $name] name model nets params
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos { draw_fet $name $model $nets $params $x0 $width $mirrored }
        cap_cmim { draw_cap $name $nets $params $x0 }
        rppd { draw_resistor $name $nets $params $x0 }
    }
}

# Gap between two neighbouring slots
proc gap {first second} {
    global slot_gap same_gap
    if {$first eq "" || $second eq ""} { return $slot_gap }
    set a [lindex [device $first] 1]
    set b [lindex [device $second] 1]
    if {$a eq $b && $a in {sg13_lv_nmos sg13_lv_pmos}} { return $same_gap }
    return $slot_gap
}

# Width of a run of slots outwards from the centre slot, gaps included
proc half_width {names} {
    set total 0.0
    set previous ""
    foreach name $names {
        set total [expr {$total + [slot_width [device $name]] + [gap $previous $name]}]
        set previous $name
    }
    return $total
}

# Centre line
# Both bands share it, and the left halves must clear the rails' start.
set middle_x [expr {$rows_start + 6.0 + $pair_width / 2.0 + max([half_width $lower_left], [half_width [concat $upper_left $upper_start]])}]

# Draw a band: left half outwards from the centre, then any devices beyond it,
# the centre slot, the right half mirrored, then any devices at the right end.
# Returns the band's right end.
proc draw_band {name left start right end} {
    global middle_x pair_width pair vdd_low vss_low rows_start
    select_band $name
    set x [expr {$middle_x - $pair_width / 2.0}]
    set previous ""
    foreach device [concat $left $start] {
        set width [slot_width [device $device]]
        set x [expr {$x - [gap $previous $device] - $width}]
        draw_device $device $x $width 0
        set previous $device
    }
    set band_start $x
    if {$name eq "lower"} { draw_pair {*}$pair [expr {$middle_x - $pair_width / 2.0}] $pair_width }
    set x [expr {$middle_x + $pair_width / 2.0}]
    set previous ""
    foreach device [concat $right $end] {
        set width [slot_width [device $device]]
        set x [expr {$x + [gap $previous $device]}]
        draw_device $device $x $width [expr {$device in $right}]
        set x [expr {$x + $width}]
        set previous $device
    }
    set band_end $x
    # Rails and their taps onto the tracks
    rect metal1 $rows_start $vdd_low($name) $band_end [expr {$vdd_low($name) + 2.0}]
    rect metal1 $rows_start $vss_low($name) $band_end [expr {$vss_low($name) + 2.0}]
    foreach net {vdd vss} low [list $vdd_low($name) $vss_low($name)] tx [list [expr {$rows_start + 1.0}] [expr {$rows_start + 3.0}]] {
        set y [expr {$low + 1.0}]
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$tx - 0.3}] [expr {$y - 0.3}] [expr {$tx + 0.3}] [expr {$y + 0.3}]
        }
        rise $tx $y $net
    }
    puts "intcore: the $name band runs from $band_start to $band_end um"
    return $band_end
}

puts "intcore: drawing the bands about a centre line at $middle_x um"
set lower_end [draw_band lower $lower_left {} $lower_right {}]
set upper_end_x [draw_band upper $upper_left $upper_start $upper_right $upper_end]

# Join the summing nodes to the array's buses
# sump drops from the p bus above the array, sumn rises from the n bus below it,
# both on a Metal4 riser right of the array, to tracks either side of the channel's middle.
select_band lower
foreach net {sump sumn} bus_low [list $bus_p_low $bus_n_low] {
    set y [expr {$bus_low + $bus_width / 2.0}]
    set bx [expr {$riser_x + 1.2}]
    rect metal6 $bus_x2 $bus_low [expr {$bx + 3}] [expr {$bus_low + $bus_width}]
    rect metal5 [expr {$bx - 2}] $bus_low [expr {$bx + 3}] [expr {$bus_low + $bus_width}]
    rect via5 $bx [expr {$y - 1}] [expr {$bx + 2}] [expr {$y + 1}]
    set lx $riser_x
    set ty [track_of $net]
    rect via4 [expr {$lx - 0.2}] [expr {$y - 0.3}] [expr {$lx + 0.2}] [expr {$y + 0.3}]
    rect metal4 [expr {$lx - 0.2}] [expr {min($y, $ty) - 0.3}] [expr {$lx + 0.2}] [expr {max($y, $ty) + 0.3}]
    rect via4 [expr {$lx - 0.2}] [expr {$ty - 0.3}] [expr {$lx + 0.2}] [expr {$ty + 0.3}]
    reach $net $lx
}

# Join the dummies' ring to the vss track
# The lower vss track runs left onto the ring's right column, and vdd runs as far,
# short of the ring, so that sump and sumn keep like neighbours.
reach vss [centre_x [expr {$columns + 1}]]
reach vdd [expr {[centre_x [expr {$columns + 1}]] + 8.0}]

# Join the bands at the centre line
dict for {net offset} $joiners {
    set x [expr {$middle_x + $offset}]
    set low [dict get $tracks(lower) $net]
    set high [dict get $tracks(upper) $net]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    rect via4 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$low + 0.3}]
    rect via4 [expr {$x - 0.2}] [expr {$high - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    select_band lower
    reach $net $x
    select_band upper
    reach $net $x
}

# Tracks
# Each track runs only between its net's first and last line.
foreach name {lower upper} {
    dict for {net y} $tracks($name) {
        if {![dict exists $spans($name) $net]} {
            puts stderr "intcore: net $net has a track but no line in the $name band"
            exit 1
        }
        lassign [dict get $spans($name) $net] low high
        rect metal5 [expr {$low - 0.5}] [expr {$y - $track_width / 2}] [expr {$high + 0.5}] [expr {$y + $track_width / 2}]
    }
}

# Port labels on the tracks' left ends, in the lower band where a port has a track there
foreach net {outp outn cmo1 cmo2 cmi1 cmi2 vcm p1 p2 ib vdd} {
    set name [expr {[dict exists $tracks(lower) $net] ? "lower" : "upper"}]
    if {![dict exists $tracks($name) $net]} {
        puts stderr "intcore: port $net has no track"
        exit 1
    }
    set y [dict get $tracks($name) $net]
    set low [lindex [dict get $spans($name) $net] 0]
    port_label $net metal5 [expr {$low - 0.5}] [expr {$y - $track_width / 2}] [expr {$low + 0.3}] [expr {$y + $track_width / 2}]
}
