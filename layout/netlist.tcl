# Schematic netlist reading

namespace eval netlist {}

# Parse a netlist
# Continuation lines are joined, comments dropped, and each subcircuit kept as word lists
# in the caller's arrays, its ports in ports_name and its lines in lines_name.
proc netlist::parse {text ports_name lines_name} {
    upvar 1 $ports_name ports $lines_name lines
    regsub -all {\n\+} $text { } text
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports($current) [lrange $words 2 end]
            set lines($current) {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            lappend lines($current) $words
        }
    }
}

# Split an instance line into its name, nets, model and parameters
proc netlist::split_instance {words} {
    set nets {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    return [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
}
