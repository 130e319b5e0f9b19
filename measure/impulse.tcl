# Impulse response figures

source [file join [file dirname [info script]] spectrum.tcl]

# Read the arguments
# A notch count, when given, asks for that many stopband notches above 11 MHz.
set usage {waveform start period count before}
if {[llength $argv] == 6} {
    lappend usage notches
}
lassign [spectrum::post_arguments $argv $usage] name start period count before notch_count

# Measure the response
if {[catch {
    set wave [spectrum::read_wave $name]
    set response [spectrum::impulse_record $wave $start $period $count $before]
    set rate [expr {1.0 / $period}]
    set figures [spectrum::lowpass_figures $response $rate 10e6]
    set notches {}
    if {$notch_count ne ""} {
        if {![string is integer -strict $notch_count] || $notch_count < 1} {
            error "notch count $notch_count is not a positive whole number"
        }
        set notches [spectrum::notches $response $rate 11e6 [expr {0.499 * $rate}] $notch_count]
    }
} message]} {
    puts stderr "impulse: $message"
    exit 1
}

# Print the figures
puts [format "dc_gain = %.6g" [tcl::mathop::+ {*}$response]]
dict for {key value} $figures {
    puts [format "%s = %.6g" $key $value]
}
set index 0
foreach notch $notches {
    incr index
    puts [format "notch%d_mhz = %.6g" $index [expr {[lindex $notch 0] / 1e6}]]
    puts [format "notch%d_db = %.6g" $index [lindex $notch 1]]
}
