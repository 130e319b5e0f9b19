# Datasheet plots

package require Tcl 8.6

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Impulse record, as measure/impulse.tcl cuts it
    variable impulse_start 1000.0e-9
    variable period 12.5e-9
    variable impulse_count 192
    variable impulse_before 4

    # Tone record, as measure/distortion.tcl cuts it
    variable tone_start 2600.0e-9
    variable tone_count 96
    variable tone_bin 4

    # Plot grid and floor
    variable frequency_step 0.05e6
    variable frequency_top 40e6
    variable floor_dbc -120.0

    # Corners in the order of the locked limits, and their colours
    variable corner_order {tt ss_hot ss_cold ff_cold}
    variable colours {#000000 #c0392b #2471a3 #1e8449 #7d3c98 #b9770e}
}

source [file join $plots::root model model.tcl]

# Network phase delay of a run
# The bench reads each sample 0.1 ns before its early phase falls, a delay after the clock's
# edge that its deck prints as network_delay_ns in the log beside the waveform.
proc plots::network_delay {path} {
    set log "[file rootname $path].log"
    if {![file readable $log]} {
        error "$log, the deck's log beside [file tail $path], is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set delays [regexp -all -inline -line {^\s*network_delay_ns\s*=\s*(\S+)\s*$} $text]
    if {[llength $delays] != 2 || ![string is double -strict [lindex $delays 1]]} {
        error "$log does not print network_delay_ns once as a number"
    }
    expr {[lindex $delays 1] * 1e-9}
}

# Transistor impulse response
# Sample the differential output from the impulse on, less the baseline before it.
proc plots::impulse_response {path} {
    variable impulse_start
    variable period
    variable impulse_count
    variable impulse_before
    set wave [spectrum::read_wave $path]
    set start [expr {$impulse_start + [network_delay $path]}]
    spectrum::impulse_record $wave $start $period $impulse_count $impulse_before
}

# Model impulse response
proc plots::model_response {path} {
    variable impulse_count
    model::read_samples $path $impulse_count
}

# Magnitude against DC
# Return frequency and gain pairs from 0 to the top of the plot.
proc plots::magnitude_db {samples} {
    variable period
    variable frequency_step
    variable frequency_top
    set rate [expr {1.0 / $period}]
    set steps [expr {int(round($frequency_top / $frequency_step))}]
    set pairs {}
    for {set k 0} {$k <= $steps} {incr k} {
        set frequency [expr {$k * $frequency_step}]
        lappend pairs [list $frequency [spectrum::relative_db $samples $frequency $rate]]
    }
    return $pairs
}

# Tone spectrum in dBc
# Return frequency and level pairs for bins 1 to half the record, against the tone's bin.
# The record is centred first. A component at half the rate puts its whole amplitude in its
# bin, where any other splits it between its bin and the mirror, so that bin is halved.
proc plots::spectrum_dbc {record bin} {
    variable period
    variable floor_dbc
    set count [llength $record]
    if {$bin < 1 || 2 * $bin >= $count} {
        error "tone bin $bin does not fit a record of $count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$record] / double($count)}]
    set centred [lmap value $record {expr {$value - $mean}}]
    set largest [tcl::mathfunc::max {*}[lmap value $record {expr {abs($value)}}]]

    # Check the tone
    # A flat record leaves only rounding in the tone's bin, so the tone must stand clear of it.
    set tone [spectrum::magnitude $centred $bin $count]
    if {$tone <= 1e-9 * $count * $largest} {
        error "the record holds no tone at bin $bin"
    }
    set rate [expr {1.0 / $period}]
    set pairs {}
    for {set k 1} {2 * $k <= $count} {incr k} {
        set level [spectrum::magnitude $centred $k $count]
        if {2 * $k == $count} {
            set level [expr {0.5 * $level}]
        }
        set dbc $floor_dbc
        if {$level > 0.0} {
            set dbc [expr {max($floor_dbc, 20.0 * log10($level / $tone))}]
        }
        lappend pairs [list [expr {$k * $rate / $count}] $dbc]
    }
    return $pairs
}

# Tone record
proc plots::tone_record {path} {
    variable tone_start
    variable period
    variable tone_count
    set start [expr {$tone_start + [network_delay $path]}]
    spectrum::sample [spectrum::read_wave $path] $start $period $tone_count
}

# Corners of a run
# Every corner folder of filter_impulse counts, the locked corners first.
proc plots::corners {folder} {
    variable corner_order
    if {![file isdirectory $folder]} {
        error "run folder $folder is missing"
    }
    set found {}
    foreach path [glob -nocomplain -types d -directory [file join $folder filter_impulse] *] {
        lappend found [file tail $path]
    }
    if {![llength $found]} {
        error "run folder $folder holds no filter_impulse corner"
    }
    set ordered {}
    foreach corner $corner_order {
        if {$corner in $found} {
            lappend ordered $corner
        }
    }
    foreach corner [lsort $found] {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    return $ordered
}

# Find a run's file
# Take the first bench that has the corner's file. A corner folder without it fails.
proc plots::run_file {folder benches corner name} {
    foreach bench $benches {
        set path [file join $folder $bench $corner $name]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no $name at $corner under [join $benches { or }] in $folder"
}

# Find the model's response
# filter_impulse runs the model beside the transistors, so every corner must hold one.
proc plots::model_file {folder corner} {
    set path [file join $folder filter_impulse $corner model response.txt]
    if {![file exists $path]} {
        error "filter_impulse at $corner holds no model/response.txt"
    }
    return $path
}

# Run gnuplot
# gnuplot reads the script on its input, and the plot must then exist.
proc plots::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing, install the Debian package gnuplot-nox"
    }
    file delete $output
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed on [file tail $output]: $message"
    }
    if {$message ne ""} {
        puts "plots: gnuplot says: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no [file tail $output]"
    }
}

# Write a data block
proc plots::data_block {name pairs} {
    set lines [list "\$$name << EOD"]
    foreach pair $pairs {
        lassign $pair frequency value
        lappend lines [format "%.6g %.6g" [expr {$frequency / 1e6}] $value]
    }
    lappend lines EOD
    join $lines \n
}

# Response plot
# curves is a list of {corner transistor_pairs model_pairs}, model_pairs empty where none ran.
proc plots::response_plot {curves output} {
    variable colours
    set blocks {}
    set plots {}
    set index 0
    foreach curve $curves {
        lassign $curve corner transistor model
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lappend blocks [data_block transistor$index $transistor]
        lappend plots "\$transistor$index with lines lw 1.5 lc rgb '$colour' dt 1 title '$corner'"
        if {[llength $model]} {
            lappend blocks [data_block model$index $model]
            lappend plots "\$model$index with lines lw 1.5 lc rgb '$colour' dt 2 title '$corner model'"
        }
        incr index
    }
    set script [join $blocks \n]
    append script "
set terminal pngcairo noenhanced size 640,400 font 'sans,9'
set output '$output'
set multiplot layout 1,2 title 'Gain against DC'
set grid
set xlabel 'Frequency (MHz)'
set ylabel 'Passband (dB)'
set xrange \[0:12\]
set yrange \[-4:1\]
set xtics 2
set ytics 0.5
set key bottom left box opaque
plot [join $plots {, }]
set ylabel 'Whole band (dB)'
set xrange \[0:40\]
set yrange \[-100:5\]
set xtics 10
set ytics 10
unset key
plot [join $plots {, }]
unset multiplot
"
    gnuplot $script $output
}

# Spectrum plot
proc plots::spectrum_plot {pairs output} {
    variable floor_dbc
    set script [data_block spectrum $pairs]
    append script "
set terminal pngcairo noenhanced size 640,400 font 'sans,9'
set output '$output'
set grid
set xlabel 'Frequency (MHz)'
set ylabel 'Level against the tone (dBc)'
set xrange \[0:40.5\]
set yrange \[$floor_dbc:5\]
set xtics 5
unset key
plot \$spectrum using 1:($floor_dbc):(0):(\$2 - $floor_dbc) with vectors nohead lc rgb '#000000', \\
    \$spectrum using 1:2 with points pointtype 7 pointsize 0.5 lc rgb '#000000'
"
    gnuplot $script $output
}

# Write both plots
# Measure everything first, so that a bad file leaves no plot half redrawn.
proc plots::write {folder output_folder} {
    variable tone_bin
    if {![file isdirectory $output_folder]} {
        error "output folder $output_folder is missing"
    }

    # Measure every corner
    set curves {}
    foreach corner [corners $folder] {
        set impulse [run_file $folder {filter_impulse} $corner impulse.txt]
        puts "plots: $corner transistors from [file join {*}[lrange [file split $impulse] end-2 end]]"
        set transistor [magnitude_db [impulse_response $impulse]]
        set model_path [model_file $folder $corner]
        puts "plots: $corner model from [file join {*}[lrange [file split $model_path] end-3 end]]"
        set model [magnitude_db [model_response $model_path]]
        lappend curves [list $corner $transistor $model]
    }

    # Measure the tone at tt
    set tone [run_file $folder {filter_thd} tt tone.txt]
    puts "plots: tt tone from [file join {*}[lrange [file split $tone] end-2 end]]"
    set levels [spectrum_dbc [tone_record $tone] $tone_bin]

    # Draw the plots
    set response [file join $output_folder response.png]
    response_plot $curves $response
    puts "plots: wrote $response"
    set spectrum [file join $output_folder spectrum.png]
    spectrum_plot $levels $spectrum
    puts "plots: wrote $spectrum"
}

# Write the plots
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER ?OUTPUT_FOLDER?"
        exit 2
    }
    set output_folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : $plots::here}]
    if {[catch {plots::write [lindex $argv 0] $output_folder} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
