filter_thd
* The whole filter on transistors, a 0.6 Vpp differential tone at 3.333 MHz, 96 coherent samples,
* then the same deck again with a 0.06 Vpp tone for the small-signal gain, read over one period.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/sawladder.spice
.include $ROOT/build/netlist/ctrl.spice

* Supply, reference, clock, sequence and ADC load
.include $ROOT/benches/filter_fixture.spice

* Tone through 200 ohm per side
* 80 MS/s times 4/96 puts the tone in bin 4 of a 96-sample record. tone is the peak per side.
.param tone=0.15
vinp sourcep 0 sin(0.3 {tone} 3.3333333333meg)
vinn sourcen 0 sin(0.3 {-tone} 3.3333333333meg)
rinp sourcep vinp 200
rinn sourcen vinn 200

.save v(voutp) v(voutn) v(reference) v(ready) v(vdd) i(vdd)

.control
* Full-scale tone
* The maximum step is 200 ps, twice the impulse deck's. At tt it moved the THD by 0.005 dB and
* the output common mode by 0.012 mV against 100 ps, and took 13 % less time.
tran 25p 3.8u 0 200p uic
meas tran ready_time when v(ready)=0.6 rise=1 td=50n
let common = (v(voutp) + v(voutn)) / 2
meas tran output_cm avg common from=2.6u to=3.79u
meas tran reference_cm avg v(reference) from=2.6u to=3.79u
meas tran supply avg i(vdd) from=2.6u to=3.79u
meas tran supply_voltage avg v(vdd) from=2.6u to=3.79u
let ready_us = ready_time * 1e6
let power_mw = -supply * supply_voltage * 1e3
let output_cm_offset_mv = (output_cm - reference_cm) * 1e3
print ready_us output_cm power_mw output_cm_offset_mv
wrdata tone.txt v(voutp)-v(voutn)

* Small tone, a tenth of full scale
* Stop after the first tone period of the record, 24 samples from 2.6 us, since only the
* fundamental is read.
alterparam tone=0.015
reset
tran 25p 2.9u 0 200p uic
wrdata small.txt v(voutp)-v(voutn)
.endc
.end
