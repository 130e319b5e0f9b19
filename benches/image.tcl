# Double-sampling image
# Each sample measures every twin pair, the sampling-edge skew and each phase's window in one
# deck with its mismatch draw, the switch and the ADC sampler in another, characterises the
# five op-amps in their networks, and runs the model with a 0.6 Vpp
# differential tone at fc/3. The model's static transfer and slew are off, since at fc/3 the
# eleventh harmonic falls on the image's frequency.

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

if {[catch {
    set setup [characterise::environment image]
    set folder [dict get $setup folder]
    set edges [characterise::edges $setup]
    set phases [characterise::phases $setup $edges]
    set opamps [characterise::opamps $setup]
    set parameter_file [file join $folder parameters.txt]
    parameters::write $parameter_file [characterise::parameter_set $opamps $edges 0 $phases] \
        benches/image.tcl
    set model [characterise::model tone $parameter_file [file join $folder model]]
    set ratio [dict get $model image_ratio]
    if {$ratio < 0} {
        error "the model's image reads $ratio"
    }

    # Report the edges
    set worst 0.0
    foreach branch $characterise::twin_branches {
        foreach side {p n} {
            set error [expr {100.0*([dict get $edges $branch.b.$side]/[dict get $edges $branch.a.$side] - 1.0)}]
            if {abs($error) > abs($worst)} {set worst $error}
        }
    }
    puts [format "twin_worst_pct = %.4f" $worst]
    puts [format "skew_ps = %.3f" [expr {1e12*[dict get $edges skew]}]]
    characterise::report_phases $phases
    puts [format "image_dbc = %.2f" [expr {20.0*log10($ratio)}]]
    puts [format "image_ratio = %.6g" $ratio]
} message]} {
    puts stderr "image: $message"
    exit 1
}
