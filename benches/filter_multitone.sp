filter_multitone
* The whole filter on transistors, a continuous-time multisine of 28 tones from 0.5 to 14 MHz,
* read as the ADC's samplers hold it over one 2 us period after ready.

.include $ROOT/spice/ladder_caps.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/sawladder.spice
* Sequencer's synthesised gates, co-simulated in Icarus
.include $ROOT/benches/ctrl_cosim.spice

* Supply, reference, clock, sequence and ADC load
.include $ROOT/benches/filter_fixture.spice

* Multisine through 200 ohm per side
* Tone k lies at k times 500 kHz, 5 mV peak per side with opposite signs, so 10 mV
* differential, from time 0. Its phase is -180 k (k - 1) / 28 degrees (Schroeder's), reduced
* to one turn, which holds the sum's peak to 71 mV differential, against 280 mV in phase. 160
* samples at 80 MS/s span one period, so tone k falls in bin k.
* A series sum of sin sources took 23 % less CPU time than one B source per side in a run of the
* sources alone (7.6 against 9.8 CPU seconds for 800000 time points), and the two agreed
* within 1 nV.
vcommonp sourcep0 0 0.3
vcommonn sourcen0 0 0.3
vtone1p sourcep1 sourcep0 sin(0 5m 500k 0 0 0)
vtone2p sourcep2 sourcep1 sin(0 5m 1000k 0 0 -12.8571428571)
vtone3p sourcep3 sourcep2 sin(0 5m 1500k 0 0 -38.5714285714)
vtone4p sourcep4 sourcep3 sin(0 5m 2000k 0 0 -77.1428571429)
vtone5p sourcep5 sourcep4 sin(0 5m 2500k 0 0 -128.571428571)
vtone6p sourcep6 sourcep5 sin(0 5m 3000k 0 0 167.142857143)
vtone7p sourcep7 sourcep6 sin(0 5m 3500k 0 0 90)
vtone8p sourcep8 sourcep7 sin(0 5m 4000k 0 0 0)
vtone9p sourcep9 sourcep8 sin(0 5m 4500k 0 0 -102.857142857)
vtone10p sourcep10 sourcep9 sin(0 5m 5000k 0 0 141.428571429)
vtone11p sourcep11 sourcep10 sin(0 5m 5500k 0 0 12.8571428571)
vtone12p sourcep12 sourcep11 sin(0 5m 6000k 0 0 -128.571428571)
vtone13p sourcep13 sourcep12 sin(0 5m 6500k 0 0 77.1428571429)
vtone14p sourcep14 sourcep13 sin(0 5m 7000k 0 0 -90)
vtone15p sourcep15 sourcep14 sin(0 5m 7500k 0 0 90)
vtone16p sourcep16 sourcep15 sin(0 5m 8000k 0 0 -102.857142857)
vtone17p sourcep17 sourcep16 sin(0 5m 8500k 0 0 51.4285714286)
vtone18p sourcep18 sourcep17 sin(0 5m 9000k 0 0 -167.142857143)
vtone19p sourcep19 sourcep18 sin(0 5m 9500k 0 0 -38.5714285714)
vtone20p sourcep20 sourcep19 sin(0 5m 10000k 0 0 77.1428571429)
vtone21p sourcep21 sourcep20 sin(0 5m 10500k 0 0 180)
vtone22p sourcep22 sourcep21 sin(0 5m 11000k 0 0 -90)
vtone23p sourcep23 sourcep22 sin(0 5m 11500k 0 0 -12.8571428571)
vtone24p sourcep24 sourcep23 sin(0 5m 12000k 0 0 51.4285714286)
vtone25p sourcep25 sourcep24 sin(0 5m 12500k 0 0 102.857142857)
vtone26p sourcep26 sourcep25 sin(0 5m 13000k 0 0 141.428571429)
vtone27p sourcep27 sourcep26 sin(0 5m 13500k 0 0 167.142857143)
vtone28p sourcep sourcep27 sin(0 5m 14000k 0 0 180)
vtone1n sourcen1 sourcen0 sin(0 -5m 500k 0 0 0)
vtone2n sourcen2 sourcen1 sin(0 -5m 1000k 0 0 -12.8571428571)
vtone3n sourcen3 sourcen2 sin(0 -5m 1500k 0 0 -38.5714285714)
vtone4n sourcen4 sourcen3 sin(0 -5m 2000k 0 0 -77.1428571429)
vtone5n sourcen5 sourcen4 sin(0 -5m 2500k 0 0 -128.571428571)
vtone6n sourcen6 sourcen5 sin(0 -5m 3000k 0 0 167.142857143)
vtone7n sourcen7 sourcen6 sin(0 -5m 3500k 0 0 90)
vtone8n sourcen8 sourcen7 sin(0 -5m 4000k 0 0 0)
vtone9n sourcen9 sourcen8 sin(0 -5m 4500k 0 0 -102.857142857)
vtone10n sourcen10 sourcen9 sin(0 -5m 5000k 0 0 141.428571429)
vtone11n sourcen11 sourcen10 sin(0 -5m 5500k 0 0 12.8571428571)
vtone12n sourcen12 sourcen11 sin(0 -5m 6000k 0 0 -128.571428571)
vtone13n sourcen13 sourcen12 sin(0 -5m 6500k 0 0 77.1428571429)
vtone14n sourcen14 sourcen13 sin(0 -5m 7000k 0 0 -90)
vtone15n sourcen15 sourcen14 sin(0 -5m 7500k 0 0 90)
vtone16n sourcen16 sourcen15 sin(0 -5m 8000k 0 0 -102.857142857)
vtone17n sourcen17 sourcen16 sin(0 -5m 8500k 0 0 51.4285714286)
vtone18n sourcen18 sourcen17 sin(0 -5m 9000k 0 0 -167.142857143)
vtone19n sourcen19 sourcen18 sin(0 -5m 9500k 0 0 -38.5714285714)
vtone20n sourcen20 sourcen19 sin(0 -5m 10000k 0 0 77.1428571429)
vtone21n sourcen21 sourcen20 sin(0 -5m 10500k 0 0 180)
vtone22n sourcen22 sourcen21 sin(0 -5m 11000k 0 0 -90)
vtone23n sourcen23 sourcen22 sin(0 -5m 11500k 0 0 -12.8571428571)
vtone24n sourcen24 sourcen23 sin(0 -5m 12000k 0 0 51.4285714286)
vtone25n sourcen25 sourcen24 sin(0 -5m 12500k 0 0 102.857142857)
vtone26n sourcen26 sourcen25 sin(0 -5m 13000k 0 0 141.428571429)
vtone27n sourcen27 sourcen26 sin(0 -5m 13500k 0 0 167.142857143)
vtone28n sourcen sourcen27 sin(0 -5m 14000k 0 0 180)
rinp sourcep vinp 200
rinn sourcen vinn 200

.save v(s1) v(s2) v(sample1p) v(sample1n) v(sample2p) v(sample2n) v(ready) v(vdd)
.save v(voutp) v(voutn) v(vcm) v(reference)

.control
* Keep trtol at 7
* ngspice cuts it to 1 for the whole circuit once the sequencer's XSPICE devices are present.
set xtrtol=7

* Multisine from time 0
* ready rises near 0.9 us and the filter's slowest pole decays with about 0.2 us, so the
* record starts at 2.0 us and its 160th sample falls just before 4.0 us. A record from 1.5 us
* read the ripple within 0.002 dB of this one at tt. The maximum step is filter_thd's 200 ps.
* At tt it moved the ripple by 0.0008 dB and the attenuation at 1.25 fc by 0.05 dB against
* 100 ps, and took 6 % less time.
tran 25p 4.01u 0 200p uic
meas tran ready_time when v(ready)=0.6 rise=1 td=50n
meas tran supply_voltage avg v(vdd) from=2u to=4u
let common = (v(voutp) + v(voutn)) / 2 - v(reference)
meas tran output_cm avg common from=2u to=4u
meas tran vcm_level avg v(vcm) from=2u to=4u
meas tran reference_level avg v(reference) from=2u to=4u
meas tran vcm_pp pp v(vcm) from=2u to=4u
let ready_us = ready_time * 1e6
let output_cm_offset_mv = output_cm * 1e3
let vcm_shift_mv = (vcm_level - reference_level) * 1e3
let vcm_ripple_mv = vcm_pp * 1e3
print ready_us supply_voltage output_cm_offset_mv vcm_shift_mv vcm_ripple_mv

* Sampling phases and the samplers' differential voltages
wrdata s1.txt v(s1)
wrdata s2.txt v(s2)
wrdata sample1.txt v(sample1p)-v(sample1n)
wrdata sample2.txt v(sample2p)-v(sample2n)
.endc
.end
