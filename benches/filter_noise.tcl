# Filter noise estimate
# ngspice has no periodic noise analysis, so this is an estimate. Each op-amp's output noise is
# taken from .noise in its frozen transfer-phase network and treated as a white sequence at
# 80 MS/s, every switched capacitor adds 2 kT/C of charge per sample and side, and the
# synthesis noise gains carry both to the filter output in 0 to 10 MHz.
#
# The whole variance integrated over the op-amp's bandwidth is folded into 0 to fs/2 as white
# noise by noise::fold, since sampling aliases every band above 40 MHz into it. The sampled output noise e
# is seen by the branches reading the output and is not stored on the integrating cap, and
# only the twins leaving the summing node carry a charge, Csw beta e, into the state.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure noise.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "filter_noise: $name is not set"
        exit 2
    }
}
set temperature [expr {$env(SIGNOFF_TEMP) + 273.15}]

# Read the synthesis files
if {[catch {
    set loads [noise::read_loads [file join $root spice ladder_caps.spice]]
    set gains [noise::read_gains [file join $root synthesis noise_gains.txt]]
} message]} {
    puts stderr "filter_noise: $message"
    exit 1
}

# Op-amp deck
# Freeze the transfer phase and give the summing and control nodes a DC path, so that the
# operating point is the one the switched loops hold. The paths are 1 GH inductors, because
# tens of picoamperes of gate leakage would drop tens of millivolts across 1 Gohm. Each control
# node goes to the level that its refreshed capacitors give at DC, the nominal control voltage
# plus the sensed common mode less its target. ib comes from the filter's bias cell at the
# corner, whose own noise is in the run, and the nodeset starts it on its branch with current.
proc write_deck {path k cint csum cload} {
    global env root
    set channel [open $path w]
    puts $channel "filter_noise integrator $k
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root benches bias_feed.spice]
.func mimside(c) {(-0.16 + sqrt(0.0256 + 6*c*1e15))/3*1e-6}
vdd vdd 0 {vdd}
vreference reference 0 0.3
rreference reference vcm 1k
vp1 p1 0 {vdd}
vp2 p2 0 0
xfeed ib vdd 0 bias_feed
.nodeset v(xfeed.xbias.ngate)=0.5
vinput input 0 0 ac 1
rinput input vcm 1g
xop sumn sump outp outn o1p o1n cm1 cm2 r1 g1 g2 ib vdd 0 opamp
xcm outp outn o1p o1n cm1 cm2 r1 g1 g2 vcm p1 p2 vdd 0 cmfb
xcip sump outp cap_cmim w={mimside($cint)} l={mimside($cint)}
xcin sumn outn cap_cmim w={mimside($cint)} l={mimside($cint)}
xcsp sump 0 cap_cmim w={mimside($csum)} l={mimside($csum)}
xcsn sumn 0 cap_cmim w={mimside($csum)} l={mimside($csum)}
xclp outp 0 cap_cmim w={mimside($cload)} l={mimside($cload)}
xcln outn 0 cap_cmim w={mimside($cload)} l={mimside($cload)}
ldcp sump outp 1g
ldcn sumn outn 1g
etarget1 target1 0 vol='v(g1) + (v(o1p) + v(o1n)) / 2 - v(r1)'
etarget2 target2 0 vol='v(g2) + (v(outp) + v(outn)) / 2 - v(vcm)'
ldc1 cm1 target1 1g
ldc2 cm2 target2 1g
.control
set num_threads=1
op
let input_cm = (v(sump) + v(sumn)) / 2
let output_cm = (v(outp) + v(outn)) / 2
print input_cm output_cm
noise v(outp,outn) vinput dec 20 1k 20g
setplot noise1
wrdata $env(SIGNOFF_DIR)/spectrum$k.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end"
    close $channel
}

# Run one integrator
proc run_integrator {k} {
    global env loads
    set deck [file join $env(SIGNOFF_DIR) noise$k.sp]
    write_deck $deck $k [dict get $loads cint$k] [dict get $loads csum$k] [dict get $loads cload$k]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts stderr "filter_noise: ngspice failed on integrator $k"
        puts stderr $output
        exit 1
    }
    set channel [open [file join $env(SIGNOFF_DIR) noise$k.log] w]
    puts $channel $output
    close $channel
    set run [noise::parse_run $output]

    # Fold the spectrum
    # Check the trapezoid sum against ngspice's own total, so that a cut spectrum file is caught.
    lassign [noise::read_spectrum [file join $env(SIGNOFF_DIR) spectrum$k.txt]] frequencies densities
    set folded [noise::fold $frequencies $densities 80e6]
    set ratio [expr {[dict get $folded variance] / [dict get $run variance]}]
    if {abs($ratio - 1.0) > 0.02} {
        error [format "integrator %d: the folded variance is %.4f times ngspice's total" $k $ratio]
    }
    return [dict merge $run $folded]
}

# Add up the noise
set opamp_variance {}
for {set k 1} {$k <= 5} {incr k} {
    puts "filter_noise: integrator $k"
    if {[catch {run_integrator $k} run]} {
        puts stderr "filter_noise: $run"
        exit 1
    }
    puts [format "input_cm_%d = %.4f" $k [dict get $run input_cm]]
    puts [format "opamp_noise_%d_uvrms = %.2f" $k [expr {1e6 * sqrt([dict get $run variance])}]]
    puts [format "opamp_folded_%d_nv = %.3f" $k [expr {1e9 * sqrt([dict get $run density])}]]
    lappend opamp_variance [dict get $run variance]
}
set result [noise::output_noise $gains $opamp_variance $temperature]
set k 1
foreach weight [dict get $result weights] {
    puts [format "opamp_weight_%d = %.4f" $k $weight]
    incr k
}
puts [format "noise_opamp_v2 = %.4g" [dict get $result opamp]]
puts [format "noise_ktc_v2 = %.4g" [dict get $result ktc]]
puts [format "snr_db = %.3f" [noise::snr_db 0.3 [dict get $result total]]]
