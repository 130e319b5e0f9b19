# Model command

source [file join [file dirname [file normalize [info script]]] model.tcl]

# Read the arguments
if {!([llength $argv] == 3 && [lindex $argv 0] in {impulse tone})
        && !([llength $argv] == 4 && [lindex $argv 0] eq "impulse"
            && [string is double -strict [lindex $argv 3]])} {
    puts stderr "usage: tclsh model/run.tcl impulse|tone PARAMETERS WORKDIR, or impulse PARAMETERS WORKDIR ARRIVAL"
    exit 2
}
lassign $argv command parameter_path workdir arrival
set parameter_path [file normalize $parameter_path]
set workdir [file normalize $workdir]
set started [clock milliseconds]

# Run and measure
if {[catch {
    file mkdir $workdir
    switch -- $command {
        impulse {
            set result [model::impulse $parameter_path $workdir $arrival]
            model::write_samples [file join $workdir response.txt] [dict get $result response]
            puts "model: response written to [file join $workdir response.txt]"
        }
        tone {
            set result [model::tone $parameter_path $workdir]
            model::write_samples [file join $workdir tone.txt] [dict get $result output]
            puts "model: output written to [file join $workdir tone.txt]"
        }
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Print the figures
dict for {key value} [dict get $result figures] {
    puts [format "%s = %.8g" $key $value]
}
puts [format "model: %s took %.1f s" $command [expr {([clock milliseconds] - $started) / 1000.0}]]
