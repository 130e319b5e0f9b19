filter_thd
* The whole filter on transistors, a 0.6 Vpp differential tone at 3.333 MHz, 96 coherent samples,
* then in the same run a 0.06 Vpp tone for the small-signal gain, read over one period.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/sawladder.spice
* Sequencer's synthesised gates, co-simulated in Icarus
.include $ROOT/benches/ctrl_cosim.spice

* Supply, reference, clock, sequence and ADC load
.include $ROOT/benches/filter_fixture.spice

* Tone through 200 ohm per side
* 80 MS/s times 4/96 puts the tone in bin 4 of a 96-sample record. tone is the peak per side.
.param tone=0.15
vinp tonep 0 sin(0.3 {tone} 3.3333333333meg)
vinn tonen 0 sin(0.3 {-tone} 3.3333333333meg)
rinp sourcep vinp 200
rinn sourcen vinn 200

* Step down to the small tone
* Each series source is exactly 0 V through the full-scale record, which ends at 3.8 us. It
* then takes the tone down to a tenth over one tone period under a raised-cosine envelope, which
* excites little of the filter's own ringing. That ringing decays with a time constant of about
* 0.2 us, so the small record starts at 4.8 us, where its tone reads within 1e-4 of its settled
* level.
bstepp sourcep tonep v = time < 3.8u ? 0 : {-0.45*tone} * (1 - cos(3.14159265358979 * min((time - 3.8u) / 0.3u, 1))) * sin(2 * 3.14159265358979 * 3.3333333333meg * time)
bstepn sourcen tonen v = time < 3.8u ? 0 : {0.45*tone} * (1 - cos(3.14159265358979 * min((time - 3.8u) / 0.3u, 1))) * sin(2 * 3.14159265358979 * 3.3333333333meg * time)

.save v(voutp) v(voutn) v(reference) v(ready) v(vdd) i(vdd) v(xfilter.p2)

.control
* Keep trtol at 7
* ngspice cuts it to 1 for the whole circuit once the sequencer's XSPICE devices are present.
set xtrtol=7

* Full-scale tone, then the small tone
* The maximum step is 200 ps, twice the impulse deck's. At tt it moved the THD by 0.005 dB and
* the output common mode by 0.012 mV against 100 ps, and took 13 % less time.
* The small record is the first tone period from 4.8 us, since only the fundamental is read.
tran 25p 5.1u 0 200p uic
meas tran ready_time when v(ready)=0.6 rise=1 td=50n

* Find the network's phase end after the record's first edge
* The network's phases come through clkgen's delay line, so p2 falls a hold after clk's rise.
* Both records read the output 0.1 ns before each early phase falls.
meas tran supply_level avg v(vdd) from=2500n to=2600n
let half = 0.5 * supply_level
meas tran network_fall when v(xfilter.p2)=$&half fall=1 td=2600.1n
let network_delay_ns = (network_fall - 2600.1n) * 1e9
let common = (v(voutp) + v(voutn)) / 2
meas tran output_cm avg common from=2.6u to=3.79u
meas tran reference_cm avg v(reference) from=2.6u to=3.79u
meas tran supply avg i(vdd) from=2.6u to=3.79u
meas tran supply_voltage avg v(vdd) from=2.6u to=3.79u
let ready_us = ready_time * 1e6
* Read the filter's power without the sequencer, whose gates run in Icarus
let analog_power_mw = -supply * supply_voltage * 1e3
let output_cm_offset_mv = (output_cm - reference_cm) * 1e3
print ready_us network_delay_ns output_cm analog_power_mw output_cm_offset_mv
wrdata tone.txt v(voutp)-v(voutn)
.endc
.end
