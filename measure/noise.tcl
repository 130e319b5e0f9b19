# Noise estimate arithmetic

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Read a whole text file
proc noise::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read loop loads
# Take cint, csum and cload of all five integrators from the capacitor file's .param lines.
proc noise::read_loads {path} {
    set loads {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.param\s+(c(?:int|sum|load)[1-5])\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path gives $name a value that is not a positive number: $value"
            }
            dict set loads $name $value
        }
    }
    foreach kind {cint csum cload} {
        for {set k 1} {$k <= 5} {incr k} {
            if {![dict exists $loads $kind$k]} {
                error "$path has no $kind$k"
            }
        }
    }
    return $loads
}

# Read noise gains
# Lines are "gain K G", "output K G", "integrating K C", "switched K C", "beta K B" and
# "capacitor NAME K C FACTOR". Every other line must be a comment.
proc noise::read_gains {path} {
    set tables {gain {} output {} integrating {} switched {} beta {}}
    set capacitors {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
        set kind [lindex $words 0]
        if {[dict exists $tables $kind]} {
            lassign $words - k value
            if {[llength $words] != 3 || $k ni {1 2 3 4 5} || ![string is double -strict $value] || $value < 0} {
                error "$path line $line_number does not parse: $line"
            }
            # Check the kind's own range
            if {($kind in {integrating switched} && $value <= 0) || ($kind eq "beta" && ($value <= 0 || $value > 1))} {
                error "$path line $line_number is out of range: $line"
            }
            if {[dict exists $tables $kind $k]} {
                error "$path line $line_number repeats $kind $k"
            }
            dict set tables $kind $k $value
            continue
        }
        if {$kind eq "capacitor"} {
            lassign $words - name k capacitance factor
            if {[llength $words] != 5 || $k ni {1 2 3 4 5}
                    || ![string is double -strict $capacitance] || ![string is double -strict $factor]
                    || $factor <= 0} {
                error "$path line $line_number does not parse: $line"
            }
            lappend capacitors [list $name $k $factor]
            continue
        }
        error "$path line $line_number does not parse: $line"
    }
    dict for {kind values} $tables {
        if {[dict size $values] != 5} {
            error "$path does not give $kind for every integrator"
        }
    }
    if {![llength $capacitors]} {
        error "$path lists no switched capacitor"
    }
    return [dict create gains [dict get $tables gain] outputs [dict get $tables output] \
        integrating [dict get $tables integrating] switched [dict get $tables switched] \
        betas [dict get $tables beta] capacitors $capacitors]
}

# Weight of one op-amp's output variance
# The output noise e reaches the output through the branches that read it (G'), and the
# twins leaving the summing node carry Csw beta e into the state (G). Both come from one
# source, but the cross term needs the complex transfers, so the variances are added.
proc noise::opamp_weight {table k} {
    set ratio [expr {[dict get $table switched $k] * [dict get $table betas $k] / [dict get $table integrating $k]}]
    expr {[dict get $table outputs $k] + $ratio ** 2 * [dict get $table gains $k]}
}

# Parse one .noise run
proc noise::parse_run {output} {
    set run {}
    foreach name {input_cm output_cm onoise_total} {
        if {![regexp "\\m$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "the noise run printed no $name"
        }
        dict set run $name $value
    }
    dict set run variance [expr {[dict get $run onoise_total] ** 2}]
    return $run
}

# Read a noise spectrum
# A wrdata file of onoise_spectrum holds the frequency and the density in V/sqrt(Hz). Every
# line must parse, so a cut or garbled file stops the estimate.
proc noise::read_spectrum {path} {
    set frequencies {}
    set densities {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "$path line $line_number does not parse: $line"
        }
        lappend frequencies [lindex $words 0]
        lappend densities [lindex $words 1]
    }
    return [list $frequencies $densities]
}

# Fold a noise spectrum
# Integrate the one-sided density (V/sqrt(Hz), as ngspice prints it) over the whole run by
# trapezoids and spread that variance flat over 0 to rate/2, since sampling aliases every band
# above rate/2 into it. The run must reach far enough that the density has fallen off: the
# tail above its last point, taken as a -20 dB per decade roll-off, must be under 1 % of the
# variance. Return the variance (V2) and the folded density (V2/Hz).
proc noise::fold {frequencies densities rate} {
    if {![string is double -strict $rate] || $rate <= 0} {
        error "the sampling rate must be a positive number, got $rate"
    }
    if {[llength $frequencies] != [llength $densities]} {
        error "the spectrum has [llength $frequencies] frequencies and [llength $densities] densities"
    }
    if {[llength $frequencies] < 2} {
        error "the spectrum holds fewer than two points"
    }
    set variance 0.0
    set last_frequency ""
    set last_power ""
    foreach frequency $frequencies density $densities {
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || $density < 0 || $frequency < 0} {
            error "the spectrum holds a point that is no density: $frequency $density"
        }
        set power [expr {$density ** 2}]
        if {$last_frequency ne ""} {
            if {$frequency <= $last_frequency} {
                error "the spectrum's frequencies do not rise at $frequency Hz"
            }
            set variance [expr {$variance + 0.5 * ($power + $last_power) * ($frequency - $last_frequency)}]
        }
        set last_frequency $frequency
        set last_power $power
    }
    if {$last_frequency <= $rate / 2.0} {
        error "the spectrum ends at $last_frequency Hz, below half the sampling rate"
    }
    if {$variance <= 0} {
        error "the spectrum holds no noise"
    }
    set tail [expr {$last_power * $last_frequency}]
    if {$tail > 0.01 * $variance} {
        error [format "the spectrum has not fallen off at %.4g Hz, its tail is %.1f %% of the variance" \
            $last_frequency [expr {100.0 * $tail / $variance}]]
    }
    return [dict create variance $variance density [expr {$variance / ($rate / 2.0)}]]
}

# Output noise in band
# Op-amp variances are differential output variances per sample. Each switched capacitor
# samples kT C of charge twice a sample period on each of two sides.
proc noise::output_noise {table opamp_variances temperature} {
    variable boltzmann
    if {[llength $opamp_variances] != 5} {
        error "five op-amp variances are needed, got [llength $opamp_variances]"
    }
    set gains [dict get $table gains]
    set opamp 0.0
    set weights {}
    set k 1
    foreach variance $opamp_variances {
        lappend weights [opamp_weight $table $k]
        set opamp [expr {$opamp + $variance * [lindex $weights end]}]
        incr k
    }
    set ktc 0.0
    foreach capacitor [dict get $table capacitors] {
        lassign $capacitor name k factor
        set ktc [expr {$ktc + 4.0 * $boltzmann * $temperature * $factor * [dict get $gains $k]}]
    }
    return [dict create opamp $opamp ktc $ktc total [expr {$opamp + $ktc}] weights $weights]
}

# Signal to noise ratio
# The signal is a sine of the given differential peak amplitude.
proc noise::snr_db {amplitude variance} {
    if {$variance <= 0} {
        error "the noise variance must be positive"
    }
    return [expr {10.0 * log10($amplitude ** 2 / 2.0 / $variance)}]
}
