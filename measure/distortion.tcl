# Distortion figures

source [file join [file dirname [info script]] spectrum.tcl]

# Read the arguments
# The small-tone record and its input ratio are optional and come as a pair, with the small
# record's own start after them when the small tone follows the full-scale one in the same run.
set usage {waveform start period count bin}
if {[llength $argv] == 7} {
    lappend usage small ratio
} elseif {[llength $argv] == 8} {
    lappend usage small ratio small_start
}
set arguments [spectrum::post_arguments $argv $usage]
lassign $arguments name start period count bin small ratio small_start
if {$small ne ""} {
    set small [spectrum::run_path $small]
}
if {$small_start eq ""} {
    set small_start $start
}

# Measure the full-scale record
if {[catch {
    set wave [spectrum::read_wave $name]
    set record [spectrum::sample $wave $start $period $count]
    set thd [spectrum::thd_db $record $bin]
    set image [spectrum::image_db $record $bin]
    set amplitude [spectrum::tone_amplitude $record $bin]
} message]} {
    puts stderr "distortion: $message"
    exit 1
}

# Measure the small-tone record
# Compare the two gains at the tone, scaled by the ratio of the input amplitudes.
# The small record is one period of the tone from its own start, since only its
# fundamental is read.
if {$small ne ""} {
    if {[catch {
        if {![string is double -strict $ratio] || $ratio <= 0} {
            error "ratio $ratio is not a positive number"
        }
        if {$count % $bin != 0} {
            error "a record of $count samples holds no whole period of bin $bin"
        }
        if {![string is double -strict $small_start] || $small_start < 0} {
            error "small start $small_start is not a time"
        }
        # Read the small tone from the full-scale waveform when both share one run
        # Its record must then follow the full-scale record's last sample or precede its first.
        set small_count [expr {$count / $bin}]
        if {[file normalize $small] eq [file normalize $name]} {
            set small_wave $wave
            set small_end [expr {$small_start + ($small_count - 1) * $period}]
            set full_end [expr {$start + ($count - 1) * $period}]
            if {$small_start <= $full_end && $small_end >= $start} {
                error "the small record from $small_start overlaps the full-scale record from $start"
            }
        } else {
            set small_wave [spectrum::read_wave $small]
        }
        set small_record [spectrum::sample $small_wave $small_start $period $small_count]
        set small_amplitude [spectrum::tone_amplitude $small_record 1]
        if {$small_amplitude <= 0 || $amplitude <= 0} {
            error "no tone in bin $bin"
        }
        set gain_error [expr {20.0 * log10($amplitude / ($small_amplitude * $ratio))}]
    } message]} {
        puts stderr "distortion: $message"
        exit 1
    }
}

# Print the figures
puts [format "thd_dbc = %.4f" $thd]
puts [format "image_dbc = %.4f" $image]
puts [format "tone_vpp = %.6g" [expr {2.0 * $amplitude}]]
if {$small ne ""} {
    puts [format "small_vpp = %.6g" [expr {2.0 * $small_amplitude}]]
    puts [format "gain_error_db = %.4f" $gain_error]
}
