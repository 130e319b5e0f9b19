# Extracted netlist merging

namespace eval merge {}

# Name each device's nets in the core's terms
# A device cell is named after its schematic device, xop/XMD1 as xop_XMD1, and inner
# nets take the instance as a prefix, xop/tail as xop_tail, as the sign-off names them.
# Ports and lines are dictionaries by subcircuit, as netlist::parse fills its arrays.
proc merge::device_nets {ports lines top} {
    set device_nets [dict create]
    foreach words [dict get $lines $top] {
        set name [lindex $words 0]
        set nets [lindex [netlist::split_instance $words] 1]
        set model [lindex [lsearch -inline -all -not $words *=*] end]
        if {![dict exists $lines $model]} {
            dict set device_nets $name $nets
            continue
        }
        set map [dict create]
        foreach port [dict get $ports $model] net $nets { dict set map $port $net }
        foreach inner [dict get $lines $model] {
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
    return $device_nets
}

# Read one of Magic's netlists into its ports and lines of words
proc merge::read_magic {path} {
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

# Turn a SPICE value into a number
proc merge::value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "cannot read the value $text"
}

# Key of a group of parallel fingers
proc merge::group_key {nets model params} {
    lassign $nets drain gate source bulk
    set ends [lsort [list $drain $source]]
    return [join [list $model [dict get $params w] [dict get $params l] $gate $bulk {*}$ends] |]
}

# Sum each group's junctions
# Each group's entry holds its finger count and, by node, its area and perimeter sums.
proc merge::junctions {fingers} {
    set groups [dict create]
    foreach words $fingers {
        lassign [lrange [netlist::split_instance $words] 1 end] nets model params
        if {![string match sg13_*mos $model]} continue
        set key [group_key $nets $model $params]
        set count 0
        if {[dict exists $groups $key count]} { set count [dict get $groups $key count] }
        dict set groups $key count [incr count]
        foreach node [list [lindex $nets 0] [lindex $nets 2]] area {ad as} perimeter {pd ps} {
            if {![dict exists $groups $key area $node]} {
                dict set groups $key area $node 0.0
                dict set groups $key perimeter $node 0.0
            }
            dict set groups $key area $node [expr {[dict get $groups $key area $node] + [value_of [dict get $params $area]]}]
            dict set groups $key perimeter $node [expr {[dict get $groups $key perimeter $node] + [value_of [dict get $params $perimeter]]}]
        }
    }
    return $groups
}

# Count the fingers of all groups
proc merge::finger_count {groups} {
    set total 0
    dict for {key group} $groups { incr total [dict get $group count] }
    return $total
}

# Give each merged device its fingers' mean junction
# Magic's merge gives a merged device the junction of one of its fingers, which m
# then multiplies, though end fingers have larger diffusions.
proc merge::devices {body groups} {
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
        if {![dict exists $groups $key] || [dict get $groups $key count] != $multiple} {
            error "[join $words] does not stand for its fingers"
        }
        incr finger_total $multiple
        lassign $nets drain gate source
        # Share a node between both ends when a device has its drain on its source
        set ends [expr {$drain eq $source ? 2 : 1}]
        set area [dict get $groups $key area]
        set perimeter [dict get $groups $key perimeter]
        set line [list [lindex $words 0] {*}$nets $model]
        foreach {key_name value} $params {
            switch -- $key_name {
                ad { set value [format %.6g [expr {[dict get $area $drain] / $multiple / $ends}]] }
                pd { set value [format %.6g [expr {[dict get $perimeter $drain] / $multiple / $ends}]] }
                as { set value [format %.6g [expr {[dict get $area $source] / $multiple / $ends}]] }
                ps { set value [format %.6g [expr {[dict get $perimeter $source] / $multiple / $ends}]] }
            }
            lappend line $key_name=$value
        }
        lappend merged $line
    }
    set finger_count [finger_count $groups]
    if {$finger_total != $finger_count} {
        error "the merged devices hold $finger_total fingers of $finger_count"
    }
    return $merged
}

# Nodes of a device or capacitor line
proc merge::line_nodes {words} {
    if {[string index [lindex $words 0] 0] in {C c}} { return [lrange $words 1 2] }
    return [lindex [netlist::split_instance $words] 1]
}

# Terminal labels of the kit's device cells, by place in the schematic's line
# A resistor's bulk is its third net and a transistor's its fourth, so B takes the last.
namespace eval merge {
    variable terminal_index {D 0 G 1 S 2 B end C1 0 C2 1 R1 0 R2 1}
}

# Name nets after device terminals
# Magic names an unlabelled net after a device cell's terminal label, such as
# xop_XMD1.G. That becomes the schematic's net on that terminal, so that a bench
# finds xcore.o1n as on the sign-off's extraction. The interdigitated input pair is
# no schematic device and its nets keep Magic's names.
proc merge::terminal_names {merged device_nets ports} {
    variable terminal_index
    set rename [dict create]
    set taken [dict create]
    foreach port $ports { dict set taken $port port }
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
                error "$node and [dict get $taken $net] would both be $net, so the layout is not the schematic"
            }
            dict set taken $net $node
            dict set rename $node $net
        }
    }
    return $rename
}

# Name the other nets in plain words, as input_pair_S1 and a_39712_18248_
# A node named as a port is that port, but a node named as another node's new name
# is a second net of that name and fails.
proc merge::plain_names {merged rename ports} {
    set taken [dict create]
    foreach port $ports { dict set taken $port port }
    dict for {node net} $rename { dict set taken $net $node }
    foreach words $merged {
        foreach node [line_nodes $words] {
            if {[dict exists $rename $node] || $node in $ports} continue
            set plain [regsub -all {[^A-Za-z0-9_]} $node _]
            if {[dict exists $taken $plain]} {
                error "$node and [dict get $taken $plain] would both be $plain"
            }
            dict set taken $plain $node
            dict set rename $node $plain
        }
    }
    return $rename
}

# Rename one line's nodes
proc merge::renamed {words rename} {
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
# capacitors gets a DC path of 1e15 ohm, which ngspice needs. Returns the counts of
# devices, capacitors and floating nets.
proc merge::write {path merged rename ports} {
    set devices {}
    set capacitors {}
    set device_nodes [dict create]
    foreach port $ports { dict set device_nodes $port 1 }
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
    set handle [open $path.part w]
    puts $handle "* intcore, extracted by layout/extract.tcl with parallel fingers merged"
    puts $handle ".subckt intcore $ports"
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
    file rename -force $path.part $path
    return [list [llength $devices] [llength $capacitors] [llength $floating]]
}
