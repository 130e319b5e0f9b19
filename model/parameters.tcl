# Model parameter files

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. synthesis ladder.tcl]

namespace eval parameters {
    variable title "# sawladder model parameters, written by "

    # Entries of the file
    # window1 and window2 are each phase's settling time, hold1 and hold2 how long before each
    # window's end the input branch's twins leave I1's summing node, sampler the ADC's sampling
    # capacitor per side and output the rest of I5's output load. switch NAME gives a switched
    # branch's series resistance per side in its transfer phase.
    variable scalars {period window1 window2 hold1 hold2 skew nonlinear substeps sampler output}
    variable twins {in t1 e21 d12 d32 e23 e43 d34 d54 t5 e45}
    variable bridges {b13 b31 b35 b53}
    variable opamp_fields {gain ugf pole2 slew cubic}
}

# Capacitor names in file order
proc parameters::cap_names {} {
    variable twins
    variable bridges
    set names {f1 f2 f3 f4 f5}
    foreach name $twins {lappend names $name.a $name.b}
    lappend names {*}$bridges p1 p2 p3 p4 p5 input
    return $names
}

# Nominal capacitances from the ladder's capacitor file
# A twin takes its own subcircuit cap_NAME_a or cap_NAME_b where the file has one, and the
# branch's value otherwise. The op-amp input capacitance comes from the
# comment on the loop bench loads, which may wrap, and the loads from their parameters.
proc parameters::nominal {path} {
    variable twins
    variable bridges
    if {![file readable $path]} {error "capacitor file $path is missing"}
    set caps [ladder::parse_caps $path]

    # Take each capacitor of the network
    # Round to seven figures, far below a unit's mismatch, so the file stays readable.
    set cap {}
    foreach name {f1 f2 f3 f4 f5} {
        dict set cap $name [format %.7g [lindex [dict get $caps $name] 0]]
    }
    foreach name $twins {
        foreach twin {a b} {
            set key $name
            if {[dict exists $caps ${name}_$twin]} {set key ${name}_$twin}
            dict set cap $name.$twin [format %.7g [lindex [dict get $caps $key] 0]]
        }
    }
    foreach name [concat $bridges {p1 p2 p3 p4 p5}] {
        dict set cap $name [format %.7g [lindex [dict get $caps $name] 0]]
    }

    # Read the loop bench figures
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {![regexp {op-amp input\s+(?:\*\s+)?capacitance of ([0-9.eE+-]+) pF} $text -> input]
            || ![string is double -strict $input] || $input <= 0} {
        error "$path gives no op-amp input capacitance"
    }
    dict set cap input [format %.7g [expr {$input*1e-12}]]
    set loads {}
    for {set k 1} {$k <= 5} {incr k} {
        foreach field {cint csum cload} {
            if {![regexp -line "^\\.param $field$k=(\\S+)\$" $text -> value]
                    || ![string is double -strict $value] || $value <= 0} {
                error "$path gives no $field$k"
            }
            dict set loads $k $field $value
        }
    }
    dict create cap $cap load $loads
}

# Check one number
# Only plain decimal numbers pass, so that the model's reader takes the same value.
proc parameters::number {value where {kind real}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || !(abs(double($value)) < 1e300)} {
        error "$where: $value is not a number"
    }
    switch -- $kind {
        positive {
            if {$value <= 0} {error "$where: $value is not positive"}
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {error "$where: $value is not a count"}
        }
        flag {
            if {$value ne "0" && $value ne "1"} {error "$where: $value is not 0 or 1"}
        }
    }
    return $value
}

# Kind of each entry
proc parameters::kind {key} {
    switch -- $key {
        skew - cubic {return real}
        nonlinear {return flag}
        substeps {return count}
        default {return positive}
    }
}

# Check a whole set
# Each phase's window must fit the shorter half period that the skew leaves, and its hold
# must end inside it.
proc parameters::check {values where} {
    variable scalars
    variable twins
    variable opamp_fields
    foreach key $scalars {
        if {![dict exists $values $key]} {error "$where has no $key"}
        number [dict get $values $key] "$where $key" [kind $key]
    }
    foreach name $twins {
        if {![dict exists $values switch $name]} {error "$where has no switch $name"}
        number [dict get $values switch $name] "$where switch $name" positive
    }
    foreach name [cap_names] {
        if {![dict exists $values cap $name]} {error "$where has no cap $name"}
        number [dict get $values cap $name] "$where cap $name" positive
    }
    for {set k 1} {$k <= 5} {incr k} {
        foreach field $opamp_fields {
            if {![dict exists $values opamp $k $field]} {error "$where has no opamp $k $field"}
            number [dict get $values opamp $k $field] "$where opamp $k $field" [kind $field]
        }
    }
    foreach key {window1 window2} {
        set window [dict get $values $key]
        set period [dict get $values period]
        set skew [dict get $values skew]
        if {$window > $period/2.0 - abs($skew)} {
            error "$where: $key $window does not fit half of period $period with skew $skew"
        }
    }
    foreach key {hold1 hold2} window {window1 window2} {
        set hold [dict get $values $key]
        if {$hold >= [dict get $values $window]} {
            error "$where: $key $hold is not shorter than $window [dict get $values $window]"
        }
    }
    return $values
}

# Write a parameter file
proc parameters::write {path values {generator model/parameters.tcl}} {
    variable title
    variable scalars
    variable twins
    variable opamp_fields
    check $values "parameters for $path"
    set lines [list "$title$generator"]
    foreach key $scalars {lappend lines "$key [dict get $values $key]"}
    foreach name [cap_names] {lappend lines "cap $name [dict get $values cap $name]"}
    foreach name $twins {lappend lines "switch $name [dict get $values switch $name]"}
    for {set k 1} {$k <= 5} {incr k} {
        set line "opamp $k"
        foreach field $opamp_fields {append line " $field [dict get $values opamp $k $field]"}
        lappend lines $line
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read a parameter file
# Every line must parse, and every entry must appear exactly once.
proc parameters::read {path} {
    variable title
    variable scalars
    variable twins
    variable opamp_fields
    if {![file readable $path]} {error "parameter file $path is missing"}
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split $text \n]
    set first [lindex $lines 0]
    if {![string match "$title?*" $first]} {
        error "$path line 1 is not \"$title...\": $first"
    }
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set where "$path line $number"
        set key [lindex $words 0]
        if {$key in $scalars} {
            if {[llength $words] != 2} {error "$where does not read \"$key VALUE\": $line"}
            if {[dict exists $values $key]} {error "$where repeats $key"}
            dict set values $key [number [lindex $words 1] "$where $key" [kind $key]]
        } elseif {$key eq "cap"} {
            if {[llength $words] != 3} {error "$where does not read \"cap NAME VALUE\": $line"}
            set name [lindex $words 1]
            if {$name ni [cap_names]} {error "$where names no capacitor of the model: $name"}
            if {[dict exists $values cap $name]} {error "$where repeats cap $name"}
            dict set values cap $name [number [lindex $words 2] "$where cap $name" positive]
        } elseif {$key eq "switch"} {
            if {[llength $words] != 3} {error "$where does not read \"switch NAME VALUE\": $line"}
            set name [lindex $words 1]
            if {$name ni $twins} {error "$where names no switched branch of the model: $name"}
            if {[dict exists $values switch $name]} {error "$where repeats switch $name"}
            dict set values switch $name [number [lindex $words 2] "$where switch $name" positive]
        } elseif {$key eq "opamp"} {
            set k [lindex $words 1]
            if {[llength $words] != 2 + 2*[llength $opamp_fields] || $k ni {1 2 3 4 5}} {
                error "$where does not read \"opamp 1..5 [join [lmap f $opamp_fields {list $f VALUE}]]\": $line"
            }
            if {[dict exists $values opamp $k]} {error "$where repeats opamp $k"}
            foreach {field value} [lrange $words 2 end] expected $opamp_fields {
                if {$field ne $expected} {error "$where has $field where $expected belongs"}
                dict set values opamp $k $field [number $value "$where opamp $k $field" [kind $field]]
            }
        } else {
            error "$where has an unknown entry: $key"
        }
    }
    check $values $path
}

# Write a nominal file from the command line
# tclsh model/parameters.tcl LADDER_CAPS OUT KEY VALUE ... sets the scalars, one op-amp set
# for all five and one series resistance (key switch) for every switched branch, for example
# period 25e-9 window1 11.6e-9 window2 11.6e-9 hold1 5e-9 hold2 5e-9 skew 0 nonlinear 1
# substeps 16 sampler 1e-12 output 1e-12 switch 150 gain 3000 ugf 8e8 pole2 4e8 slew 3e8
# cubic 0.5.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        puts stderr "usage: tclsh model/parameters.tcl LADDER_CAPS OUT KEY VALUE ..."
        exit 2
    }
    lassign $argv caps out
    if {[catch {
        set values [dict create cap [dict get [parameters::nominal $caps] cap]]
        foreach {key value} [lrange $argv 2 end] {
            if {$key in $parameters::opamp_fields} {
                for {set k 1} {$k <= 5} {incr k} {dict set values opamp $k $key $value}
            } elseif {$key eq "switch"} {
                foreach name $parameters::twins {dict set values switch $name $value}
            } elseif {$key in $parameters::scalars} {
                dict set values $key $value
            } else {
                error "unknown entry $key"
            }
        }
        parameters::write $out $values
    } message]} {
        puts stderr "parameters: $message"
        exit 1
    }
    puts "parameters: wrote $out"
}
