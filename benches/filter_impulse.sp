filter_impulse
* The whole filter on transistors, one-sample differential impulse of 0.3 V, 192 samples after ready.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/sawladder.spice
* Sequencer's synthesised gates, co-simulated in Icarus
.include $ROOT/benches/ctrl_cosim.spice

* Supply, reference, clock, sequence and ADC load
.include $ROOT/benches/filter_fixture.spice

* Impulse through 200 ohm per side
* The pulse spans the sampling edge at 1000.1 ns alone, from the middle of one phase to the next.
vinp sourcep 0 pwl(0 0.3 993.75n 0.3 993.95n 0.45 1006.25n 0.45 1006.45n 0.3)
vinn sourcen 0 pwl(0 0.3 993.75n 0.3 993.95n 0.15 1006.25n 0.15 1006.45n 0.3)
rinp sourcep vinp 200
rinn sourcen vinn 200

.save v(voutp) v(voutn) v(ready) v(vcm) v(reference) v(vdd) v(xfilter.p2)

.control
* Keep trtol at 7
* ngspice cuts it to 1 for the whole circuit once the sequencer's XSPICE devices are present.
set xtrtol=7
tran 25p 3.4u 0 100p uic
meas tran ready_time when v(ready)=0.6 rise=1 td=50n

* Find the network's phase end after the sampling edge
* The network's phases come through clkgen's delay line, so p2 falls a hold after clk's rise.
* The record reads the output 0.1 ns before each early phase falls.
meas tran supply_level avg v(vdd) from=900n to=1000n
let half = 0.5 * supply_level
meas tran network_fall when v(xfilter.p2)=$&half fall=1 td=1000.1n
let network_delay_ns = (network_fall - 1000.1n) * 1e9
let common = (v(voutp) + v(voutn)) / 2 - v(reference)
meas tran output_cm avg common from=1u to=3.39u
meas tran output_cm_min min common from=1u to=3.39u
meas tran output_cm_max max common from=1u to=3.39u
meas tran vcm_level avg v(vcm) from=1u to=3.39u
meas tran reference_level avg v(reference) from=1u to=3.39u
meas tran vcm_pp pp v(vcm) from=1u to=3.39u
let ready_us = ready_time * 1e6
let output_cm_offset_mv = output_cm * 1e3
let vcm_shift_mv = (vcm_level - reference_level) * 1e3
let vcm_ripple_mv = vcm_pp * 1e3
print ready_us network_delay_ns output_cm_offset_mv output_cm_min output_cm_max vcm_shift_mv vcm_ripple_mv
wrdata impulse.txt v(voutp)-v(voutn)
.endc
.end
