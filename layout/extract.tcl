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
source layout/merge.tcl
set handle [open $netlist_path]
netlist::parse [read $handle] subckt_ports subckt_lines
close $handle
if {![info exists subckt_lines(intcore)]} {
    puts stderr "extract: $netlist_path has no subcircuit intcore"
    exit 1
}
set core_ports $subckt_ports(intcore)

# Stop with status 1 on a fault
proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}
if {[catch {merge::device_nets [array get subckt_ports] [array get subckt_lines] intcore} device_nets]} {
    fail $device_nets
}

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

# Merge the fingers
if {[catch {
    lassign [merge::read_magic intcore_fingers.spice] - fingers
    lassign [merge::read_magic intcore_merged.spice] magic_ports body
    if {[lsort $magic_ports] ne [lsort $core_ports]} {
        error "the layout's ports are $magic_ports, the schematic's $core_ports"
    }
    set groups [merge::junctions $fingers]
    set merged [merge::devices $body $groups]
} message]} {
    fail $message
}
puts "extract: merged [merge::finger_count $groups] transistors into [dict size $groups]"

# Rename the nets
if {[catch {
    set rename [merge::terminal_names $merged $device_nets $core_ports]
    set terminal_count [dict size $rename]
    set rename [merge::plain_names $merged $rename $core_ports]
} message]} {
    fail $message
}
puts "extract: named $terminal_count nets after device terminals"

# Write the netlist
if {[catch {merge::write $output_path $merged $rename $core_ports} counts]} {
    fail $counts
}
lassign $counts device_count capacitor_count floating_count
puts "extract: $device_count devices, $capacitor_count capacitors, $floating_count floating nets"
puts "extract: wrote build/layout/intcore_extracted.spice"
quit -noprompt
