# Extraction merge tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root layout netlist.tcl]
source [file join $root layout merge.tcl]
set scratch [makeDirectory extract_scratch]

# Schematic of the small core
set handle [open [file join $cases extract_schematic.spice]]
netlist::parse [read $handle] schematic_ports schematic_lines
close $handle
set core_ports $schematic_ports(core)
set device_nets [merge::device_nets [array get schematic_ports] [array get schematic_lines] core]

# Merge, rename and write, as layout/extract.tcl does, and return the written text
proc extracted {fingers body {name out.spice}} {
    global scratch device_nets core_ports
    set merged [merge::devices $body [merge::junctions $fingers]]
    set rename [merge::terminal_names $merged $device_nets $core_ports]
    set rename [merge::plain_names $merged $rename $core_ports]
    set path [file join $scratch $name]
    merge::write $path $merged $rename $core_ports
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read a case's lines of words
proc case_lines {name} {
    global cases
    return [lindex [merge::read_magic [file join $cases $name]] 1]
}

# Find one line by its name
proc line_named {lines name} {
    foreach words $lines {
        if {[lindex $words 0] eq $name} { return $words }
    }
    error "no line $name"
}

# Keep a merged line's junction and m
proc junction {words} {
    return [lsearch -inline -all -regexp $words {^(ad|pd|as|ps|m)=}]
}

set fingers [case_lines extract_fingers.spice]
set body [case_lines extract_merged.spice]

puts "extract: reading Magic's netlists"

test read-continuation {continuation lines join the ports and a device's parameters} -body {
    lassign [merge::read_magic [file join $cases extract_fingers.spice]] ports lines
    list $ports [line_named $lines X6]
} -result {{in out bias vdd vss} {X6 vss bias vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=4u l=2u}}

test read-floating {Magic's $ **FLOATING comments are dropped, as are comment and .ends lines} -body {
    list [line_named $fingers C2] [line_named $fingers C3] [llength $fingers]
} -result {{C2 a_120_340# vss 1.2f} {C3 a_120_340# out 0.3f} 12}

test read-missing {a missing netlist fails} -body {
    merge::read_magic [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*absent.spice*}

puts "extract: values"

test value-micro {1.5u reads 1.5e-6} -body {
    format %.6g [merge::value_of 1.5u]
} -result 1.5e-06

test value-femto {2f reads 2e-15} -body {
    format %.6g [merge::value_of 2f]
} -result 2e-15

test value-plain {3 reads 3} -body {
    merge::value_of 3
} -result 3.0

test value-garbled-suffix {a value with an unknown suffix fails} -body {
    merge::value_of 1.5x
} -returnCodes error -result {cannot read the value 1.5x}

test value-garbled-number {a value with two points fails} -body {
    merge::value_of 1.5.2u
} -returnCodes error -result {cannot read the value 1.5.2u}

test value-empty {an empty value fails} -body {
    merge::value_of ""
} -returnCodes error -result {cannot read the value }

puts "extract: merging fingers"

test group-swapped {a finger with drain and source swapped joins the same group} -body {
    set params {ad 1p pd 1u as 2p ps 2u w 2u l 0.13u}
    expr {[merge::group_key {a g b s} sg13_lv_nmos $params] eq [merge::group_key {b g a s} sg13_lv_nmos $params]}
} -result 1

test group-size {fingers of another length form another group} -body {
    expr {[merge::group_key {a g b s} sg13_lv_nmos {w 2u l 0.13u}] eq [merge::group_key {a g b s} sg13_lv_nmos {w 2u l 0.5u}]}
} -result 0

test junction-groups {seven fingers fall into five groups} -body {
    set groups [merge::junctions $fingers]
    list [dict size $groups] [merge::finger_count $groups]
} -result {5 7}

test junction-mean {two unequal end fingers merge with their mean junction by node} -body {
    junction [line_named [merge::devices $body [merge::junctions $fingers]] X1]
} -result {ad=3e-13 pd=1.8e-06 as=8e-13 ps=4.8e-06 m=2}

test junction-drain-on-source {a device with its drain on its source shares the node between both ends} -body {
    junction [line_named [merge::devices $body [merge::junctions $fingers]] X4]
} -result {ad=5e-13 pd=3e-06 as=5e-13 ps=3e-06 m=2}

test junction-single {a one-finger device keeps its own junction} -body {
    junction [line_named [merge::devices $body [merge::junctions $fingers]] X0]
} -result {ad=6.8e-13 pd=4.68e-06 as=6.8e-13 ps=4.68e-06}

test junction-capacitor {a capacitor line passes unchanged} -body {
    line_named [merge::devices $body [merge::junctions $fingers]] C2
} -result {C2 a_120_340# vss 1.2f}

test merge-wrong-m {a merged device whose m is not its finger count fails} -body {
    merge::devices [case_lines extract_merged_wrong_m.spice] [merge::junctions $fingers]
} -returnCodes error -result {X1 out xop_XMD1.G vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=1p ps=6u w=2u l=0.13u M=3 does not stand for its fingers}

test merge-missing {fingers with no merged device fail} -body {
    merge::devices [lsearch -inline -all -not -index 0 $body X4] [merge::junctions $fingers]
} -returnCodes error -result {the merged devices hold 5 fingers of 7}

test merge-no-fingers {a merged device with no fingers fails} -body {
    merge::devices $body [merge::junctions [lsearch -inline -all -not -index 0 $fingers X2]]
} -returnCodes error -match glob -result {X2 * does not stand for its fingers}

puts "extract: naming nets"

test device-nets {schematic devices take the core's nets and the instance's prefix} -body {
    list [dict get $device_nets xop_XMD1] [dict get $device_nets xop_XML1] [dict get $device_nets XC1]
} -result {{out xop_o1n vss vss} {xop_o1n in xop_mid vss} {out vss}}

test terminal-names {nets named after device terminals take the schematic's nets} -body {
    merge::terminal_names [merge::devices $body [merge::junctions $fingers]] $device_nets $core_ports
} -result {xop_XMD1.G xop_o1n xop_XML1.S0 xop_mid}

test plain-names {other nets are written in plain words and ports keep their names} -body {
    set merged [merge::devices $body [merge::junctions $fingers]]
    set rename [merge::plain_names $merged [merge::terminal_names $merged $device_nets $core_ports] $core_ports]
    list [dict get $rename a_120_340#] [dict exists $rename out] [dict exists $rename vss]
} -result {a_120_340_ 0 0}

# Lines with an open, xop_XMP.D0 apart from xop_XMD1.G though both are o1n
set open_lines {
    {X0 out xop_XMD1.G vss vss sg13_lv_nmos w=2u l=0.13u}
    {X1 xop_XMP.D0 xop_XMP.D0 vdd vdd sg13_lv_pmos w=1u l=0.5u}
}

test terminal-open {two nodes that would take one schematic net fail} -body {
    merge::terminal_names $open_lines $device_nets $core_ports
} -returnCodes error -result {xop_XMP.D0 and xop_XMD1.G would both be xop_o1n, so the layout is not the schematic}

test terminal-open-reversed {the open fails in the other order too} -body {
    merge::terminal_names [lreverse $open_lines] $device_nets $core_ports
} -returnCodes error -result {xop_XMD1.G and xop_XMP.D0 would both be xop_o1n, so the layout is not the schematic}

test terminal-port {a terminal node apart from the port it should be fails} -body {
    merge::terminal_names {{X0 xop_XML1.S0 xop_XMT.G vss vss sg13_lv_nmos w=1u l=1u}} $device_nets $core_ports
} -returnCodes error -result {xop_XMT.G and port would both be bias, so the layout is not the schematic}

test plain-clash {two nodes that would take one plain name fail} -body {
    merge::plain_names {{C0 input_pair.S1 vss 1f} {C1 input_pair_S1 vss 1f}} {} $core_ports
} -returnCodes error -result {input_pair_S1 and input_pair.S1 would both be input_pair_S1}

test plain-clash-reversed {the plain clash fails in the other order too} -body {
    merge::plain_names {{C1 input_pair_S1 vss 1f} {C0 input_pair.S1 vss 1f}} {} $core_ports
} -returnCodes error -result {input_pair.S1 and input_pair_S1 would both be input_pair_S1}

test plain-clash-terminal {a node named as a terminal's schematic net is a second net and fails} -body {
    merge::plain_names {{C0 xop_o1n vss 1f}} {xop_XMD1.G xop_o1n} $core_ports
} -returnCodes error -result {xop_o1n and xop_XMD1.G would both be xop_o1n}

test renamed-nodes {only a line's nodes are renamed, not its model or parameters} -body {
    merge::renamed {X0 a.b g sg13_lv_nmos w=a.b} {a.b a_b g gate sg13_lv_nmos wrong}
} -result {X0 a_b gate sg13_lv_nmos w=a.b}

puts "extract: writing the netlist"

test write-whole {the small core's netlist is merged, renamed and sorted} -body {
    extracted $fingers $body
} -result {* intcore, extracted by layout/extract.tcl with parallel fingers merged
.subckt intcore in out bias vdd vss
X0 out vss cap_cmim l=6u w=6u
X1 out xop_o1n vss vss sg13_lv_nmos ad=3e-13 pd=1.8e-06 as=8e-13 ps=4.8e-06 w=2u l=0.13u m=2 pre_layout=0
X2 vss bias vss vss sg13_lv_nmos ad=5e-13 pd=3e-06 as=5e-13 ps=3e-06 w=4u l=2u m=2 pre_layout=0
X3 xop_mid bias vss vss sg13_lv_nmos ad=3.4e-13 pd=2.68e-06 as=3.4e-13 ps=2.68e-06 w=1u l=1u pre_layout=0
X4 xop_o1n in xop_mid vss sg13_lv_nmos ad=6.8e-13 pd=4.68e-06 as=6.8e-13 ps=4.68e-06 w=2u l=0.13u pre_layout=0
X5 xop_o1n xop_o1n vdd vdd sg13_lv_pmos ad=3.4e-13 pd=2.68e-06 as=3.4e-13 ps=2.68e-06 w=1u l=0.5u pre_layout=0
C0 a_120_340_ out 0.3f
C1 a_120_340_ vss 1.2f
C2 out xop_mid 0.75f
C3 vss xop_o1n 2.5f
Rfloat0 a_120_340_ 0 1e15
.ends intcore
}

test write-order {lines in Magic's other order write the same netlist} -body {
    expr {[extracted [lreverse $fingers] [lreverse $body] reversed.spice] eq [extracted $fingers $body]}
} -result 1

test write-counts {writing returns the devices, capacitors and floating nets and leaves no part file} -body {
    set path [file join $scratch counts.spice]
    set counts [merge::write $path {{X0 a g b b sg13_lv_nmos w=1u l=1u} {C0 a c 1f} {C1 c 0 2f} {C2 d b 1f}} {} {a b}]
    list $counts [file exists $path] [file exists $path.part]
} -result {{1 3 2} 1 0}

test write-floating {only nets held by capacitors alone get the resistor, and ground gets none} -body {
    set path [file join $scratch floating.spice]
    merge::write $path {{X0 a g b b sg13_lv_nmos w=1u l=1u} {C0 a c 1f} {C1 c 0 2f} {C2 d b 1f}} {} {a b}
    set handle [open $path]
    set text [read $handle]
    close $handle
    lsearch -all -inline [split $text \n] R*
} -result {{Rfloat0 c 0 1e15} {Rfloat1 d 0 1e15}}

removeDirectory extract_scratch
cleanupTests
