# Integrator core extraction

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# Reads build/layout/intcore.gds and writes build/layout/intcore_extracted.spice, the
# core with its parasitic capacitance and its parallel fingers merged into devices
# with m. The extraction settings are those of the sign-off's own extraction.

set gds_path build/layout/intcore.gds
set netlist_path build/netlist/intcore.spice
set output_path [file normalize build/layout/intcore_extracted.spice]
foreach needed [list $gds_path $netlist_path] {
    if {![file exists $needed]} {
        puts stderr "extract: $needed is missing, run make $needed"
        exit 1
    }
}
# Remove the old netlist first. A Tcl error leaves Magic with status 0, so the
# netlist's absence is what tells a failed run.
file delete $output_path

# Parse the schematic netlist
source layout/netlist.tcl
set handle [open $netlist_path]
netlist::parse [read $handle] subckt_ports subckt_lines
close $handle
if {![info exists subckt_lines(intcore)]} {
    puts stderr "extract: $netlist_path has no subcircuit intcore"
    exit 1
}

# Name each device's nets in the core's terms
# A device cell is named after its schematic device, xop/XMD1 as xop_XMD1, and inner
# nets take the instance as a prefix, xop/tail as xop_tail, as the sign-off names them.
set device_nets [dict create]
foreach words $subckt_lines(intcore) {
    set name [lindex $words 0]
    set nets [lindex [netlist::split_instance $words] 1]
    set model [lindex [lsearch -inline -all -not $words *=*] end]
    if {![info exists subckt_lines($model)]} {
        dict set device_nets $name $nets
        continue
    }
    set map [dict create]
    foreach port $subckt_ports($model) net $nets { dict set map $port $net }
    foreach inner $subckt_lines($model) {
        set core_nets {}
        foreach net [lindex [netlist::split_instance $inner] 1] {
            if {[dict exists $map $net]} {
                lappend core_nets [dict get $map $net]
            } else {
                lappend core_nets ${name}_$net
            }
        }
        dict set device_nets ${name}_[lindex $inner 0] $core_nets
    }
}

# Terminal labels of the kit's device cells, by place in the schematic's line
# A resistor's bulk is its third net and a transistor's its fourth, so B takes the last.
set terminal_index {D 0 G 1 S 2 B end C1 0 C2 1 R1 0 R2 1}

# Extract
# Magic writes one .ext file a cell, so it works in a folder of its own. The core is
# flattened first, as the sign-off flattens it, and the device cells' labels stay
# on as xop_XMD1.G.
puts "extract: reading $gds_path"
file mkdir build/layout/extract
cd build/layout/extract
file delete intcore_fingers.spice intcore_merged.spice
crashbackups stop
drc off
gds read ../intcore.gds
load intcore
select top cell
expand
flatten intcore_flat
load intcore_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o intcore_fingers.spice
puts "extract: wrote build/layout/extract/intcore_fingers.spice, one device a finger"
# Merge parallel fingers of one size into one device with m
ext2spice merge conservative
ext2spice -o intcore_merged.spice
puts "extract: wrote build/layout/extract/intcore_merged.spice, fingers merged"

# Read one of Magic's netlists into its ports and lines of words
proc read_magic {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set body {}
    set ports {}
    foreach line [split $text \n] {
        # Drop Magic's trailing comments, such as $ **FLOATING
        regsub {\s\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [string tolower [lindex $words 0]] {
            .subckt { set ports [lrange $words 2 end] }
            .ends - .end { }
            default { lappend body $words }
        }
    }
    return [list $ports $body]
}
lassign [read_magic intcore_fingers.spice] - fingers
lassign [read_magic intcore_merged.spice] magic_ports body
set core_ports $subckt_ports(intcore)
if {[lsort $magic_ports] ne [lsort $core_ports]} {
    puts stderr "extract: the layout's ports are $magic_ports, the schematic's $core_ports"
    exit 1
}

# Turn a SPICE value into a number
proc value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    puts stderr "extract: cannot read the value $text"
    exit 1
}

# Key of a group of parallel fingers
proc group_key {nets model params} {
    lassign $nets drain gate source bulk
    set ends [lsort [list $drain $source]]
    return [join [list $model [dict get $params w] [dict get $params l] $gate $bulk {*}$ends] |]
}

# Sum each group's junctions
# Magic's merge gives a merged device the junction of one of its fingers, which m
# then multiplies, though end fingers have larger diffusions. Each merged device
# takes its fingers' mean junction instead.
foreach words $fingers {
    lassign [lrange [netlist::split_instance $words] 1 end] nets model params
    if {![string match sg13_*mos $model]} continue
    set key [group_key $nets $model $params]
    incr count($key)
    foreach node [list [lindex $nets 0] [lindex $nets 2]] area {ad as} perimeter {pd ps} {
        if {![info exists area_sum($key,$node)]} {
            set area_sum($key,$node) 0.0
            set perimeter_sum($key,$node) 0.0
        }
        set area_sum($key,$node) [expr {$area_sum($key,$node) + [value_of [dict get $params $area]]}]
        set perimeter_sum($key,$node) [expr {$perimeter_sum($key,$node) + [value_of [dict get $params $perimeter]]}]
    }
}

# Give each merged device its fingers' mean junction
set merged {}
set finger_total 0
foreach words $body {
    lassign [lrange [netlist::split_instance $words] 1 end] nets model params
    if {![string match sg13_*mos $model]} {
        lappend merged $words
        continue
    }
    set key [group_key $nets $model $params]
    set multiple 1
    if {[dict exists $params m]} { set multiple [dict get $params m] }
    if {![info exists count($key)] || $count($key) != $multiple} {
        puts stderr "extract: [join $words] does not stand for its fingers"
        exit 1
    }
    incr finger_total $multiple
    lassign $nets drain gate source
    # Share a node between both ends when a device has its drain on its source
    set ends [expr {$drain eq $source ? 2 : 1}]
    set line [list [lindex $words 0] {*}$nets $model]
    foreach {key_name value} $params {
        switch -- $key_name {
            ad { set value [format %.6g [expr {$area_sum($key,$drain) / $multiple / $ends}]] }
            pd { set value [format %.6g [expr {$perimeter_sum($key,$drain) / $multiple / $ends}]] }
            as { set value [format %.6g [expr {$area_sum($key,$source) / $multiple / $ends}]] }
            ps { set value [format %.6g [expr {$perimeter_sum($key,$source) / $multiple / $ends}]] }
        }
        lappend line $key_name=$value
    }
    lappend merged $line
}
set finger_count 0
foreach key [array names count] { incr finger_count $count($key) }
if {$finger_total != $finger_count} {
    puts stderr "extract: the merged devices hold $finger_total fingers of $finger_count"
    exit 1
}
puts "extract: merged $finger_count transistors into [array size count]"

# Nodes of a device or capacitor line
proc line_nodes {words} {
    if {[string index [lindex $words 0] 0] in {C c}} { return [lrange $words 1 2] }
    return [lindex [netlist::split_instance $words] 1]
}

# Rename nets after device terminals
# Magic names an unlabelled net after a device cell's terminal label, such as
# xop_XMD1.G. That becomes the schematic's net on that terminal, so that a bench
# finds xcore.o1n as on the sign-off's extraction. The interdigitated input pair is
# no schematic device and its nets keep Magic's names.
set rename [dict create]
set taken [dict create]
foreach port $core_ports { dict set taken $port port }
foreach words $merged {
    foreach node [line_nodes $words] {
        if {[dict exists $rename $node] || ![regexp {^(.+)\.([A-Z]+)([0-9]*)$} $node -> device letters digits]} continue
        if {![dict exists $device_nets $device]} continue
        # Take D0 and S1 as D and S, and C1 and R2 whole
        set key $letters
        if {$letters ni {D G S B}} { set key $letters$digits }
        if {![dict exists $terminal_index $key]} continue
        set net [lindex [dict get $device_nets $device] [dict get $terminal_index $key]]
        if {[dict exists $taken $net]} {
            puts stderr "extract: $node and [dict get $taken $net] would both be $net, so the layout is not the schematic"
            exit 1
        }
        dict set taken $net $node
        dict set rename $node $net
    }
}
puts "extract: named [dict size $rename] nets after device terminals"

# Write the other nets in plain words, as input_pair_S1 and a_39712_18248_
foreach words $merged {
    foreach node [line_nodes $words] {
        if {[dict exists $rename $node] || [dict exists $taken $node]} continue
        set plain [regsub -all {[^A-Za-z0-9_]} $node _]
        if {[dict exists $taken $plain]} {
            puts stderr "extract: $node and [dict get $taken $plain] would both be $plain"
            exit 1
        }
        dict set taken $plain $node
        dict set rename $node $plain
    }
}

# Rename one line's nodes
proc renamed {words rename} {
    set nodes [line_nodes $words]
    set result [list [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {$word in $nodes && [dict exists $rename $word]} { lappend result [dict get $rename $word] } else { lappend result $word }
    }
    return $result
}

# Write the netlist
# Each transistor gets pre_layout=0, as the sign-off gives Magic's, so that the model
# adds no estimate of the wiring that the extraction already holds. A net held only by
# capacitors gets a DC path of 1e15 ohm, which ngspice needs.
set devices {}
set capacitors {}
set device_nodes [dict create]
foreach port $core_ports { dict set device_nodes $port 1 }
foreach words $merged {
    set words [renamed $words $rename]
    if {[string index [lindex $words 0] 0] in {C c} && [llength $words] == 4} {
        lappend capacitors $words
        continue
    }
    lassign [lrange [netlist::split_instance $words] 1 end] nets model params
    foreach node $nets { dict set device_nodes $node 1 }
    if {[string match sg13_*mos $model]} { lappend words pre_layout=0 }
    lappend devices $words
}
set floating {}
foreach words $capacitors {
    foreach node [lrange $words 1 2] {
        if {![dict exists $device_nodes $node] && $node ni $floating && $node ne "0"} { lappend floating $node }
    }
}
# Sort and number the lines, as Magic's order changes from run to run
set device_lines {}
foreach words $devices { lappend device_lines [lrange $words 1 end] }
set capacitor_lines {}
foreach words $capacitors {
    lassign $words - first second farads
    lappend capacitor_lines [list {*}[lsort [list $first $second]] $farads]
}
set handle [open $output_path.part w]
puts $handle "* intcore, extracted by layout/extract.tcl with parallel fingers merged"
puts $handle ".subckt intcore $core_ports"
set index 0
foreach words [lsort $device_lines] { puts $handle "X$index [join $words]"; incr index }
set index 0
foreach words [lsort $capacitor_lines] { puts $handle "C$index [join $words]"; incr index }
set index 0
foreach node [lsort $floating] {
    puts $handle "Rfloat$index $node 0 1e15"
    incr index
}
puts $handle ".ends intcore"
close $handle
file rename -force $output_path.part $output_path
puts "extract: [llength $devices] devices, [llength $capacitors] capacitors, [llength $floating] floating nets"
puts "extract: wrote build/layout/intcore_extracted.spice"
quit -noprompt
