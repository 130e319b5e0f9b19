# Integrator core layout

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/intcore.tcl
# Writes build/layout/intcore.gds and the .mag cells beside it. The op-amp's and
# cmfb's devices are drawn by devices.tcl beside this script, in two bands right
# of the array.

# Sizes
# The array follows the integrating capacitor of I3 in the ladder's capacitor file, less
# the 42 fF that the extracted array's wiring adds from fbp to sump (and fbn to sumn) net of
# the crossed pairs. The fractional plate gives that up, so that I3's coefficient holds.
set pitch 20.0            ;# unit cell pitch, 13 um plate and 7 um for wires
set unit_side 13.0        ;# whole unit, 0.25 pF
set fraction_w 8.960      ;# fractional unit, 0.4769 of a unit with the perimeter term
set fraction_l 8.965
set line_offset 3.0       ;# line centre from the column centre
set bus_width 4.0         ;# edge buses

# Array pattern
# The 13 p and 13 n whole units share one centroid, row 1.538 and column 3. The
# two fractional plates sit in one row, either side of the middle column, because
# two plates placed symmetrically about the array's centre would leave an odd sum
# of rows for 26 units to split. Weighted by capacitance, the p and n sets then
# differ by 0.07 of a pitch along the row and not at all across it.
set pattern {
    {p n n p n n p}
    {n p P p N p n}
    {p n p n p n p}
    {n p n p n p n}
}
set rows [llength $pattern]
set columns [llength [lindex $pattern 0]]

# Schematic netlist
# The op-amp and cmfb devices and their sizes come from the hierarchical
# netlist, so the drawing follows opamp.sch and cmfb.sch. Run make
# build/netlist/intcore.spice first.
set netlist_path build/netlist/intcore.spice
if {![file exists $netlist_path]} {
    puts stderr "intcore: $netlist_path is missing, run make $netlist_path"
    exit 1
}
set handle [open $netlist_path]
set netlist_text [read $handle]
close $handle

puts "intcore: drawing a $rows by $columns array with a ring of dummies"
set layout_dir [file normalize layout]
file mkdir build/layout
cd build/layout

# Start from an empty cell, as load would read an old intcore.mag
foreach old [glob -nocomplain *.mag intcore.gds] { file delete $old }
load intcore -force
snap internal

# Paint one layer on a box given in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Label a port on a box given in um
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place one cap_cmim centred on a point
proc place_cap {name x y w l} {
    set llx [expr {$x - $w / 2.0 - 0.6}]
    set lly [expr {$y - $l / 2.0 - 0.6}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# Centre of grid cell (i, j), ring included
proc centre_x {j} { global pitch; expr {$pitch * $j + $pitch / 2.0} }
proc centre_y {i} { global pitch; expr {$pitch * $i + $pitch / 2.0} }

set top_edge [expr {$pitch * ($rows + 2)}]
set bus_p_low [expr {$top_edge + 2.0}]
set bus_p_high [expr {$bus_p_low + $bus_width}]
set bus_n_high -2.0
set bus_n_low [expr {$bus_n_high - $bus_width}]
set right_edge [expr {$pitch * ($columns + 2)}]

# Dummy ring
# Dummies have both plates on vss, so LVS drops them.
set dummies 0
for {set i 0} {$i < $rows + 2} {incr i} {
    for {set j 0} {$j < $columns + 2} {incr j} {
        if {$i == 0 || $j == 0 || $i == $rows + 1 || $j == $columns + 1} {
            place_cap CD$i$j [centre_x $j] [centre_y $i] $unit_side $unit_side
            incr dummies
        }
    }
}
puts "intcore: placed $dummies dummies"

# Join the dummies' plates
foreach i [list 0 [expr {$rows + 1}]] {
    set y [centre_y $i]
    rect metal5 [expr {[centre_x 0] - 2}] [expr {$y - 2}] [expr {[centre_x [expr {$columns + 1}]] + 2}] [expr {$y + 2}]
    rect metal6 [expr {[centre_x 0] - 2}] [expr {$y - 2}] [expr {[centre_x [expr {$columns + 1}]] + 2}] [expr {$y + 2}]
}
foreach j [list 0 [expr {$columns + 1}]] {
    set x [centre_x $j]
    rect metal5 [expr {$x - 2}] [expr {[centre_y 0] - 2}] [expr {$x + 2}] [expr {[centre_y [expr {$rows + 1}]] + 2}]
    rect metal6 [expr {$x - 2}] [expr {[centre_y 0] - 2}] [expr {$x + 2}] [expr {[centre_y [expr {$rows + 1}]] + 2}]
}

# Tie the dummies' plates together and to vss
set tie_x1 [expr {-$pitch / 2.0}]
set tie_y1 [expr {[centre_y 0] - 2}]
rect metal5 $tie_x1 $tie_y1 [centre_x 0] [expr {$tie_y1 + 4}]
rect metal6 $tie_x1 $tie_y1 [centre_x 0] [expr {$tie_y1 + 4}]
rect via5 [expr {$tie_x1 + 1}] [expr {$tie_y1 + 1}] [expr {$tie_x1 + 3}] [expr {$tie_y1 + 3}]

# Array units
set count(p) 0
set count(n) 0
for {set r 0} {$r < $rows} {incr r} {
    set i [expr {$r + 1}]
    for {set c 0} {$c < $columns} {incr c} {
        set j [expr {$c + 1}]
        set kind [lindex $pattern $r $c]
        set x [centre_x $j]
        set y [centre_y $i]
        switch -- $kind {
            p { place_cap CP$r$c $x $y $unit_side $unit_side; set side p; incr count(p) }
            n { place_cap CN$r$c $x $y $unit_side $unit_side; set side n; incr count(n) }
            P { place_cap CPF $x $y $fraction_w $fraction_l; set side p }
            N { place_cap CNF $x $y $fraction_w $fraction_l; set side n }
        }
        # Drop the top plate onto its column line and the bottom plate onto its own
        if {$side eq "p"} {
            set lx [expr {$x - $line_offset}]
        } else {
            set lx [expr {$x + $line_offset}]
        }
        rect via6 [expr {$lx - 1}] [expr {$y - 1}] [expr {$lx + 1}] [expr {$y + 1}]
        rect via4 [expr {$lx - 1}] [expr {$y - 1}] [expr {$lx + 1}] [expr {$y + 1}]
    }
}
puts "intcore: placed $count(p) p units and $count(n) n units and two fractional plates"

# Column lines
# TopMetal2 carries the top plates, Metal4 the bottom plates. The p lines run up
# to the p buses above the ring, the n lines down to the n buses below it.
for {set j 1} {$j <= $columns} {incr j} {
    set x [centre_x $j]
    set xp [expr {$x - $line_offset}]
    set xn [expr {$x + $line_offset}]
    set first [expr {[centre_y 1] - 1}]
    set last [expr {[centre_y $rows] + 1}]
    foreach layer {metal7 metal4} {
        rect $layer [expr {$xp - 1}] $first [expr {$xp + 1}] $bus_p_high
        rect $layer [expr {$xn - 1}] $bus_n_low [expr {$xn + 1}] $last
    }
    rect via6 [expr {$xp - 1}] $bus_p_low [expr {$xp + 1}] $bus_p_high
    rect via4 [expr {$xp - 1}] $bus_p_low [expr {$xp + 1}] $bus_p_high
    rect via6 [expr {$xn - 1}] $bus_n_low [expr {$xn + 1}] $bus_n_high
    rect via4 [expr {$xn - 1}] $bus_n_low [expr {$xn + 1}] $bus_n_high
}

# Edge buses
# TopMetal1 joins the top plates into sump and sumn, Metal5 the bottom plates into fbp and fbn.
set bus_x1 [centre_x 0]
set bus_x2 [centre_x [expr {$columns + 1}]]
rect metal6 $bus_x1 $bus_p_low $bus_x2 $bus_p_high
rect metal5 $bus_x1 $bus_p_low $bus_x2 $bus_p_high
rect metal6 $bus_x1 $bus_n_low $bus_x2 $bus_n_high
rect metal5 $bus_x1 $bus_n_low $bus_x2 $bus_n_high

# Port labels
# The array's ports sit on its buses, vss on the dummies' tie. The others are
# labelled on their tracks by devices.tcl.
port_label sump metal6 $bus_x1 $bus_p_low [expr {$bus_x1 + 4}] $bus_p_high
port_label fbp metal5 [expr {$bus_x2 - 4}] $bus_p_low $bus_x2 $bus_p_high
port_label sumn metal6 $bus_x1 $bus_n_low [expr {$bus_x1 + 4}] $bus_n_high
port_label fbn metal5 [expr {$bus_x2 - 4}] $bus_n_low $bus_x2 $bus_n_high
rect metal5 [expr {$tie_x1 - 6}] $tie_y1 $tie_x1 [expr {$tie_y1 + 4}]
port_label vss metal5 [expr {$tie_x1 - 6}] $tie_y1 [expr {$tie_x1 - 2}] [expr {$tie_y1 + 4}]

# Op-amp and cmfb devices
source [file join $layout_dir devices.tcl]

# Write the cells
# Drop the empty cell Magic starts with, which writeall cannot name.
catch {cellname delete (UNNAMED)}
select top cell
save intcore
writeall force
gds write intcore.gds
puts "intcore: wrote build/layout/intcore.gds"
quit -noprompt
