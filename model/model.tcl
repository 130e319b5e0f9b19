# Model runner

package require Tcl 8.6

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable source [file join $here sawladder.sv]

    # Specified corner of the filter
    variable corner 10e6

    # Impulse record
    # The impulse comes after 32 quiet half periods, of which the last 16 set the baseline.
    variable impulse_height 0.3
    variable impulse_count 192
    variable impulse_settle 32
    variable impulse_before 16

    # Tone record
    # 0.6 Vpp differential at 4/96 of the output rate, four coherent periods of 96 samples
    # after 288 half periods, where the impulse response has long died away.
    variable tone_amplitude 0.3
    variable tone_periods 4
    variable tone_length 96
    variable tone_cycles 4
    variable tone_settle 288
}

source [file join $model::root measure spectrum.tcl]
source [file join $model::here parameters.tcl]

# Compile the model once into a work folder
proc model::compile {workdir} {
    variable source
    file mkdir $workdir
    set binary [file join $workdir sawladder.vvp]
    if {[file exists $binary] && [file mtime $binary] > [file mtime $source]} {
        return $binary
    }
    puts "model: compiling [file tail $source] into $workdir"
    file delete $binary
    if {[catch {exec iverilog -g2012 -o $binary $source 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $binary]} {error "iverilog wrote no $binary"}
    return $binary
}

# Read numbered samples
# Each line is "n value" with n counting from 0, and exactly count lines must be there.
proc model::read_samples {path count {columns 1}} {
    if {![file readable $path]} {error "model output $path is missing"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns + 1 || [lindex $words 0] ne $number} {
            error "model output $path line [expr {$number + 1}] does not parse: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [catch {expr {abs($word) < 1e30}} finite]
                    || !$finite} {
                error "model output $path line [expr {$number + 1}] holds no number: $line"
            }
        }
        lappend rows [expr {$columns == 1 ? [lindex $words 1] : [lrange $words 1 end]}]
        incr number
    }
    if {$number != $count} {error "model output $path holds $number of $count samples"}
    return $rows
}

# Run the model
# stimulus is {samples VALUE ...} or {tone AMPLITUDE FREQUENCY COUNT}. Returns the output
# samples, and with trace set also writes TAG.trace (outputs x1..x5, summing nodes v1..v5).
proc model::simulate {parameter_path stimulus workdir tag {trace 0} {arrival {}}} {
    set values [parameters::read $parameter_path]
    set binary [compile $workdir]

    # Write the stimulus
    # Samples with no arrival given hold from the window's start, since a half period covers
    # the input twins' whole time on I1's summing node.
    set stimulus_path [file join $workdir $tag.stimulus]
    set channel [open $stimulus_path w]
    switch -- [lindex $stimulus 0] {
        samples {
            if {$arrival eq {}} {set arrival [expr {[dict get $values period] / 2.0}]}
            set count [expr {[llength $stimulus] - 1}]
            puts $channel "samples $count $arrival"
            puts $channel [join [lrange $stimulus 1 end] \n]
        }
        tone {
            lassign $stimulus kind amplitude frequency count
            puts $channel "tone $amplitude $frequency $count"
        }
        default {
            close $channel
            error "stimulus [lindex $stimulus 0] is neither samples nor tone"
        }
    }
    close $channel

    # Run vvp
    set output_path [file join $workdir $tag.samples]
    set trace_path [file join $workdir $tag.trace]
    file delete $output_path $trace_path
    set command [list vvp -n $binary +parameters=$parameter_path +stimulus=$stimulus_path \
        +output=$output_path]
    if {$trace} {lappend command +trace=$trace_path}
    puts "model: running $tag, $count half periods"
    if {[catch {exec {*}$command 2>@1} message]} {
        error "vvp failed on $tag: $message"
    }
    if {![regexp {sawladder_model: (\d+) half periods} $message -> done] || $done != $count} {
        error "vvp did not finish $tag: $message"
    }
    read_samples $output_path $count
}

# Read a trace written by simulate
proc model::read_trace {workdir tag count} {
    read_samples [file join $workdir $tag.trace] $count 10
}

# Output rate from the parameter file
proc model::rate {values} {
    expr {2.0 / [dict get $values period]}
}

# Impulse figures
# The record is cut and measured as the whole-filter bench does: samples from the impulse
# on, less the mean of the samples before it, then the lowpass figures relative to DC. Given an
# arrival, each sample reaches the input branch that long before the input twins leave I1's
# summing node at the input phase's fall, as the bench's input edge does.
proc model::impulse {parameter_path workdir {arrival {}}} {
    variable impulse_height
    variable impulse_count
    variable impulse_settle
    variable impulse_before
    variable corner
    set values [parameters::read $parameter_path]
    set rate [rate $values]

    # Run the impulse
    set stimulus [list samples]
    set total [expr {$impulse_settle + $impulse_count}]
    for {set n 0} {$n < $total} {incr n} {
        lappend stimulus [expr {$n == $impulse_settle ? $impulse_height : 0.0}]
    }
    set output [simulate $parameter_path $stimulus $workdir impulse 0 $arrival]

    # Measure the response
    set times {}
    for {set n 0} {$n < $total} {incr n} {lappend times [expr {$n / $rate}]}
    set response [spectrum::impulse_record [list $times $output] \
        [expr {$impulse_settle / $rate}] [expr {1.0 / $rate}] $impulse_count $impulse_before]
    set figures [dict create dc_gain [tcl::mathop::+ {*}$response]]
    set figures [dict merge $figures [spectrum::lowpass_figures $response $rate $corner]]
    dict set figures f3db_hz [expr {[dict get $figures f3db_mhz] * 1e6}]
    dict create response $response figures $figures
}

# Tone figures
# THD comes from the parameters as given. At fc/3 the eleventh harmonic lands on the image
# at half the rate minus the tone, so with the nonlinearity on the image comes from a
# second run with it off.
proc model::tone {parameter_path workdir} {
    variable tone_amplitude
    variable tone_periods
    variable tone_length
    variable tone_cycles
    variable tone_settle
    set values [parameters::read $parameter_path]
    set rate [rate $values]
    set record_count [expr {$tone_periods * $tone_length}]
    set bin [expr {$tone_periods * $tone_cycles}]
    set image_bin [expr {$record_count / 2 - $bin}]
    set frequency [expr {$rate * $tone_cycles / $tone_length}]
    set total [expr {$tone_settle + $record_count}]
    set stimulus [list tone $tone_amplitude $frequency $total]

    # Run the tone as given
    set output [simulate $parameter_path $stimulus $workdir tone]
    set record [lrange $output $tone_settle end]
    set thd [spectrum::thd_db $record $bin]
    set amplitude [spectrum::tone_amplitude $record $bin]

    # Run it again linear for the image
    set linear $record
    if {[dict get $values nonlinear]} {
        set linear_path [file join $workdir linear.parameters]
        dict set values nonlinear 0
        parameters::write $linear_path $values model/model.tcl
        set linear [lrange [simulate $linear_path $stimulus $workdir linear] $tone_settle end]
    }
    set tone [spectrum::magnitude $linear $bin $record_count]
    if {$tone <= 0.0} {error "the linear record holds no tone"}
    set image [expr {[spectrum::magnitude $linear $image_bin $record_count] / $tone}]

    set figures [dict create image_ratio $image thd_dbc $thd tone_vpp [expr {2.0 * $amplitude}] \
        frequency_hz $frequency]
    dict create output $output figures $figures
}

# Write numbered samples
proc model::write_samples {path samples} {
    set channel [open $path w]
    set n 0
    foreach value $samples {
        puts $channel "$n $value"
        incr n
    }
    close $channel
}
