# Block characterisation for the model
# The benches that run the model source this file. Each runs its decks through the sign-off
# header and netlist at its own corner and sample, and writes the model's parameter file from
# what they measure, so that no figure is typed in and no result passes between benches.

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable twin_branches {in t1 e21 d12 d32 e23 e43 d34 d54 t5 e45}

    # Steps of the model's settling solution in each window
    variable substeps 64

    # Sampling edge of filter_impulse's record
    # Its pulse spans the sampling edge after clk's rise at 1000 ns alone.
    variable impulse_edge 1000.0e-9
}
source [file join $characterise::root measure network.tcl]
source [file join $characterise::root measure noise.tcl]
source [file join $characterise::root model parameters.tcl]
source [file join $characterise::root layout merge.tcl]

# Read the sign-off environment
proc characterise::environment {bench} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$bench: $name is not set"
        }
    }
    dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        folder $env(SIGNOFF_DIR) corner $env(SIGNOFF_CORNER)
}

# Start a deck in the run's folder
# Returns the channel of its ngspice, which writes NAME.log, so that a long run can go on
# beside other work.
proc characterise::start_deck {folder name} {
    set command [list sh -c "cd [list $folder] && exec ngspice -b $name.sp > $name.log 2>&1"]
    open |$command r
}

# Finish a started deck
# A deck that stops on an error, or prints a line that starts with "Error", fails the bench.
# Returns ngspice's output.
proc characterise::finish_deck {channel folder name} {
    if {[catch {close $channel} message]} {
        error "ngspice failed on $name, see $name.log: $message"
    }
    set log [open [file join $folder $name.log] r]
    set text [read $log]
    close $log
    if {[regexp -line {^\s*Error} $text]} {
        error "ngspice printed an error on $name, see $name.log"
    }
    return $text
}

# Run one deck in the run's folder
proc characterise::run_deck {folder name} {
    finish_deck [start_deck $folder $name] $folder $name
}

# Read the figures a script prints
# Each "name = number" line is a figure, and a figure that is no number fails.
proc characterise::figures {source output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                error "$source printed $name = $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Open a deck in the run's folder
# Writes its title and the sign-off header and netlist, and returns the channel.
proc characterise::open_deck {setup name title} {
    set channel [open [file join [dict get $setup folder] $name.sp] w]
    puts $channel $title
    puts $channel ".include [dict get $setup header]"
    puts $channel ".include [dict get $setup netlist]"
    return $channel
}

# Circuit part of a plain deck
# Drops the title, the analysis lines and the control block, and puts the project's root for $ROOT.
proc characterise::circuit {path} {
    variable root
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".control"} {set inside 1}
        if {!$inside && $word ni {.tran .ac .dc .op .end}} {
            lappend kept [string map [list {$ROOT} $root] $line]
        }
        if {$word eq ".endc"} {set inside 0}
    }
    if {$inside} {
        error "$path has a control block that never ends"
    }
    join $kept \n
}

# Op-amps in their networks
proc characterise::opamps {setup} {
    variable root
    set folder [dict get $setup folder]
    set loads [noise::read_loads [file join $root spice ladder_caps.spice]]
    network::deck [file join $folder network.sp] [dict get $setup header] \
        [dict get $setup netlist] $root $loads
    puts "characterise: op-amps in their networks"
    run_deck $folder network
    network::figures $folder [network::betas $loads]
}

# Twin capacitors and sampling edges
# twin_ratio's capacitors and clock_skew's clock generator share one deck, so that both take
# the same mismatch draw. Each capacitor's value is its AC current at 1 MHz over 2 pi f. The
# input's sampling edges are the falls of p1in and p2in.
proc characterise::edges {setup} {
    variable root
    variable twin_branches
    set folder [dict get $setup folder]
    set channel [open_deck $setup edges "twin capacitors and sampling edges"]
    puts $channel [circuit [file join $root benches twin_ratio.sp]]
    puts $channel [circuit [file join $root benches clock_skew.sp]]
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 1meg 1meg"
    foreach branch $twin_branches {
        foreach twin {a b} {
            foreach side {p n} {
                puts $channel "let c = mag(i(v$branch$twin$side))/(2*pi*1e6)"
                puts $channel "echo \"capacitance $branch $twin $side \$&c\""
            }
        }
    }
    puts $channel [clock_lines]
    puts $channel "meas tran p1in_fall when v(p1in)=\$&middle fall=1 td=25n"
    puts $channel "let after = p1in_fall"
    puts $channel "meas tran p2in_fall when v(p2in)=\$&middle fall=1 td=\$&after"
    puts $channel "let skew = p2in_fall - p1in_fall - 12.5e-9"
    puts $channel "echo \"skew \$&skew\""
    puts $channel [window_lines]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    puts "characterise: twin capacitors and sampling edges"
    set output [run_deck $folder edges]
    read_edges $output
}

# Read the edges deck's lines
# Returns a dict with skew (s), both windows and holds (s) and each twin's capacitance per
# side, NAME.TWIN -> {p n}.
proc characterise::read_edges {output} {
    variable twin_branches
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^capacitance (\w+) ([ab]) ([pn]) (\S+)$} [string trim $line] -> branch twin side value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "twin $branch $twin $side reads '$value'"
            }
            dict set values $branch.$twin.$side $value
        } elseif {[regexp {^skew (\S+)$} [string trim $line] -> value]} {
            if {![string is double -strict $value] || abs($value) > 1e-9} {
                error "the sampling-edge skew reads '$value'"
            }
            dict set values skew $value
        }
    }
    if {![dict exists $values skew]} {
        error "the edges deck printed no skew"
    }
    set values [dict merge $values [read_windows $output "the edges deck"]]
    foreach branch $twin_branches {
        foreach twin {a b} {
            foreach side {p n} {
                if {![dict exists $values $branch.$twin.$side]} {
                    error "the edges deck printed no capacitance for $branch $twin $side"
                }
            }
        }
    }
    return $values
}

# Clock transient
# Control lines that run clock_skew's clock generator for 62 ns and set middle to half the
# supply, for the edge, window and hold measures that follow them. Those read the second
# period, whose edges fall as the fourth's do to 0.05 ps. The network's phases fall a hold
# after clk's edges, so p2 falls in the second period near 51 ns plus the hold, and the run
# stops 3 ns after a hold of 7.5 ns. A maximum step of 10 or 20 ps moved the skew by up to
# 0.11 ps, so it stays at 2 ps.
proc characterise::clock_lines {} {
    join {
        "save v(p1) v(p1d) v(p2) v(p2d) v(p1in) v(p2in) v(vdd)"
        "tran 2p 62n 0 2p"
        "meas tran supply avg v(vdd) from=25n to=50n"
        "let middle = 0.5*supply"
    } \n
}

# Window and hold measures
# Control lines for a deck that holds clock_skew's clock generator, its p1d, p2d, p1in and p2in
# saved. A phase's window runs from its delayed phase's rise to its early phase's fall at
# mid-supply, and its hold from its input phase's fall to its early phase's fall, as
# clkgen_edges measures them, in the second period.
proc characterise::window_lines {} {
    join {
        "meas tran window1 trig v(p1d) val=$&middle rise=1 td=25n targ v(p1) val=$&middle fall=1 td=25n"
        "meas tran window2 trig v(p2d) val=$&middle rise=1 td=25n targ v(p2) val=$&middle fall=1 td=40n"
        "meas tran hold1 trig v(p1in) val=$&middle fall=1 td=25n targ v(p1) val=$&middle fall=1 td=25n"
        "meas tran hold2 trig v(p2in) val=$&middle fall=1 td=40n targ v(p2) val=$&middle fall=1 td=40n"
        "echo \"window1 $&window1\""
        "echo \"window2 $&window2\""
        "echo \"hold1 $&hold1\""
        "echo \"hold2 $&hold2\""
    } \n
}

# Read both windows and both holds
# A window outside 5 to 12.5 ns, or a hold outside 1 to 10 ns, is a failed measure, not a
# figure. A hold can't reach 10 ns while the network's phase still falls inside the run.
proc characterise::read_windows {output source} {
    set values {}
    set ranges {window {5e-9 12.5e-9} hold {1e-9 10e-9}}
    foreach line [split $output \n] {
        if {[regexp {^((window|hold)[12]) (\S+)$} [string trim $line] -> key kind value]} {
            if {[dict exists $values $key]} {error "$source printed $key twice"}
            lassign [dict get $ranges $kind] low high
            if {![string is double -strict $value] || $value < $low || $value > $high} {
                error "$source reads $key '$value'"
            }
            dict set values $key $value
        }
    }
    foreach key {window1 window2 hold1 hold2} {
        if {![dict exists $values $key]} {error "$source printed no $key"}
    }
    return $values
}

# ADC sampler of the whole-filter fixture
# Returns the device line of its phase-1 sampler on the p side, so that the sampler deck
# measures the capacitor that the fixture loads the output with.
proc characterise::sampler_device {} {
    variable root
    set path [file join $root benches filter_fixture.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xsampler1p\s+\S+\s+\S+\s+(cap_cmim\s.*)$} $text -> device]} {
        error "$path has no xsampler1p cap_cmim line"
    }
    string trim $device
}

# Switches of each branch
# Counts the nsw in each switch subcircuit of spice/ladder.spice that closes in the transfer
# phase: a bottom switch's on gate ga, a top switch's on gate gsum. Returns, for every
# switched branch, the bottom switch's count and the top switch's count.
proc characterise::switch_counts {} {
    variable root
    variable twin_branches
    set path [file join $root spice ladder.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Count the transfer-phase nsw of each subcircuit
    set counts {}
    set name {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set counts $name 0
            }
            .ends {set name {}}
            default {
                set gate [expr {$name eq "top_switch" ? "gsum" : "ga"}]
                if {$name ne {} && [llength $words] == 6 && [lindex $words 5] eq "nsw"
                        && [lindex $words 3] eq $gate} {
                    dict incr counts $name
                }
            }
        }
    }
    if {![dict exists $counts top_switch] || [dict get $counts top_switch] < 1} {
        error "$path has no top_switch with nsw on gsum"
    }

    # Find each branch's bottom switch
    set result {}
    foreach branch $twin_branches {
        if {![regexp -line "^x${branch}apswitch(?:\\s+\\S+){6}\\s+(\\w+)\$" $text -> kind]
                || ![dict exists $counts $kind] || [dict get $counts $kind] < 1} {
            error "$path gives no bottom switch of nsw for $branch"
        }
        dict set result $branch [list [dict get $counts $kind] [dict get $counts top_switch]]
    }
    return $result
}

# Each phase's window and hold, the switch and the ADC sampler
# One deck runs clock_skew's clock generator for the windows and holds, unless the caller gives them
# from a deck of its own, one nsw at the reference for its on-resistance, and the fixture's
# sampler for its capacitance. The switch's resistance is its AC current at 1 MHz with 1 V
# across it, its gate at vdd, and the sampler's capacitance its AC current over 2 pi f.
proc characterise::phases {setup {windows {}}} {
    variable root
    set folder [dict get $setup folder]
    set channel [open_deck $setup phases "phase windows, switch and sampler"]
    if {$windows eq {}} {
        puts $channel [circuit [file join $root benches clock_skew.sp]]
    }
    puts $channel "* one nsw at the reference, gate at vdd"
    puts $channel "vswitchchannel switchsource 0 0.3"
    puts $channel "vswitchac switchdrain switchsource dc 0 ac 1"
    puts $channel "vswitchgate switchgate 0 {vdd}"
    puts $channel "xswitch switchdrain switchsource switchgate 0 nsw"
    puts $channel "* the fixture's ADC sampler"
    puts $channel "vsamplerac samplertop 0 dc 0 ac 1"
    puts $channel "xsampler samplertop 0 [sampler_device]"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let r = 1/mag(i(vswitchac))"
    puts $channel "let c = mag(i(vsamplerac))/(2*pi*1e6)"
    puts $channel "echo \"switch \$&r\""
    puts $channel "echo \"sampler \$&c\""
    if {$windows eq {}} {
        puts $channel [clock_lines]
        puts $channel [window_lines]
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    puts "characterise: phase windows, switch and sampler"
    set output [run_deck $folder phases]
    set values [read_phases $output]
    if {$windows eq {}} {
        return [dict merge $values [read_windows $output "the phases deck"]]
    }
    foreach key {window1 window2 hold1 hold2} {
        if {![dict exists $windows $key]} {error "the given windows have no $key"}
    }
    dict merge $values [dict filter $windows key window1 window2 hold1 hold2]
}

# Read the phases deck's switch and sampler
# A switch outside 1 ohm to 10 kohm or a sampler outside 10 fF to 100 pF is a failed measure.
proc characterise::read_phases {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(switch|sampler) (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]} {error "the phases deck reads $key '$value'"}
            dict set values $key $value
        }
    }
    if {![dict exists $values switch]} {error "the phases deck printed no switch"}
    if {![dict exists $values sampler]} {error "the phases deck printed no sampler"}
    set switch [dict get $values switch]
    set sampler [dict get $values sampler]
    if {$switch < 1.0 || $switch > 1e4} {error "the phases deck reads switch '$switch'"}
    if {$sampler < 1e-14 || $sampler > 1e-10} {error "the phases deck reads sampler '$sampler'"}
    return $values
}

# Model parameters
# The differential path sees the mean of a twin's two sides. Without an edges run the twins
# take the synthesis value, as the integrating, bridging and pad capacitors always do. Each
# phase's window and hold, the switch and the sampler come from phases. A branch's series resistance
# is its bottom switch's nsw in parallel plus its integrator's top switch's nsw in parallel,
# which every branch of that integrator shares. I5's output keeps its loop bench load less
# the sampler, which that load includes.
proc characterise::parameter_set {opamps edges nonlinear phases} {
    variable root
    variable twin_branches
    set nominal [parameters::nominal [file join $root spice ladder_caps.spice]]
    set caps [dict get $nominal cap]
    foreach key {window1 window2 hold1 hold2 switch sampler} {
        if {![dict exists $phases $key]} {error "the phases give no $key"}
    }
    set skew 0.0
    if {$edges ne {}} {
        set skew [format %.6g [dict get $edges skew]]
        foreach branch $twin_branches {
            foreach twin {a b} {
                set p [dict get $edges $branch.$twin.p]
                set n [dict get $edges $branch.$twin.n]
                dict set caps $branch.$twin [format %.7g [expr {($p + $n)/2.0}]]
            }
        }
    }
    set sampler [dict get $phases sampler]
    set output [expr {[dict get $nominal load 5 cload] - $sampler}]
    if {$output <= 0} {
        error "I5's loop load [dict get $nominal load 5 cload] does not hold the sampler $sampler"
    }
    set values [dict create period 25e-9 \
        window1 [format %.6g [dict get $phases window1]] \
        window2 [format %.6g [dict get $phases window2]] \
        hold1 [format %.6g [dict get $phases hold1]] \
        hold2 [format %.6g [dict get $phases hold2]] \
        skew $skew nonlinear $nonlinear substeps $characterise::substeps \
        sampler [format %.6g $sampler] output [format %.6g $output] cap $caps]
    set switch [dict get $phases switch]
    dict for {branch counts} [switch_counts] {
        lassign $counts bottom top
        dict set values switch $branch [format %.6g [expr {$switch/$bottom + $switch/$top}]]
    }
    dict for {k figures} $opamps {
        foreach field {gain ugf pole2 slew cubic} {
            dict set values opamp $k $field [format %.6g [dict get $figures $field]]
        }
    }
    return $values
}

# Input arrival of an impulse deck
# Returns how long before the sampling edge the deck's input reaches the midpoint of its first
# step, from the pwl of its vinp source, whose values read as SPICE values.
proc characterise::arrival {path edge} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vinp\s.*pwl\(([^)]*)\)} $text -> points]} {
        error "$path has no pwl on vinp"
    }
    set times {}
    set levels {}
    foreach {time level} [regexp -all -inline {\S+} $points] {
        if {[catch {list [merge::value_of $time] [merge::value_of $level]} point]} {
            error "$path has a pwl point '$time $level' on vinp that does not read"
        }
        lappend times [lindex $point 0]
        lappend levels [lindex $point 1]
    }
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] != [lindex $levels 0]} {
            set middle [expr {([lindex $times [expr {$k - 1}]] + [lindex $times $k]) / 2.0}]
            set arrival [expr {$edge - $middle}]
            if {$arrival <= 0 || $arrival > 12.5e-9} {
                error "$path's input steps [format %.4g $arrival] s before the sampling edge, not within a half period"
            }
            return $arrival
        }
    }
    error "$path's input on vinp never steps"
}

# Input arrival of filter_impulse
# The model's impulse in filter_impulse and make sweep takes it from the same deck and edge.
proc characterise::impulse_arrival {} {
    variable root
    variable impulse_edge
    arrival [file join $root benches filter_impulse.sp] $impulse_edge
}

# Run the model
# Returns the figures that model/run.tcl prints.
proc characterise::model {mode parameter_file folder {arrival {}}} {
    variable root
    puts "characterise: model, $mode"
    if {[catch {exec tclsh [file join $root model run.tcl] $mode $parameter_file $folder {*}$arrival 2>@1} output]} {
        error "the model failed: $output"
    }
    figures "the model" $output
}

# Print the phase figures
proc characterise::report_phases {phases} {
    puts [format "window1_ns = %.4f" [expr {1e9*[dict get $phases window1]}]]
    puts [format "window2_ns = %.4f" [expr {1e9*[dict get $phases window2]}]]
    puts [format "hold1_ns = %.4f" [expr {1e9*[dict get $phases hold1]}]]
    puts [format "hold2_ns = %.4f" [expr {1e9*[dict get $phases hold2]}]]
    puts [format "switch_ohm = %.2f" [dict get $phases switch]]
    puts [format "sampler_pf = %.4f" [expr {1e12*[dict get $phases sampler]}]]
}

# Print the op-amp figures
proc characterise::report {opamps} {
    dict for {k figures} $opamps {
        puts [format "opamp_%d_gain_db = %.2f" $k [expr {20*log10([dict get $figures gain])}]]
        puts [format "opamp_%d_ugf_mhz = %.1f" $k [expr {[dict get $figures ugf]/1e6}]]
        puts [format "opamp_%d_pole2_mhz = %.1f" $k [expr {[dict get $figures pole2]/1e6}]]
        puts [format "opamp_%d_margin_deg = %.2f" $k [dict get $figures margin]]
        puts [format "opamp_%d_slew_v_per_us = %.1f" $k [expr {[dict get $figures slew]/1e6}]]
        puts [format "opamp_%d_cubic_per_v2 = %.4f" $k [dict get $figures cubic]]
    }
}
