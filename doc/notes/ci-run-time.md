# CI: the whole-filter configuration takes longer than CI allows

## What was seen

The sign-off run of `signoff/sawladder.toml` on 2026-12-23 took about 160 minutes on 8 cores, against the 30 minutes that CI aims at and the two hours it allows. The table gives each bench's CPU minutes, read from every ngspice process with `ps` every 5 s while the run went on. Up to 13 simulations shared the 8 cores for its first hour, because the crossings and a ripple trial ran beside it.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| filter_thd | 112.8 | 115.4 | 128.8 | 124.4 |
| filter_impulse | 43.2 | 43.1 | 48.3 | 47.0 |
| opamp_loop | 276.4 | 1.6 | 2.1 | 1.5 |
| clock_skew | 16.8 |  |  |  |
| ladder_settling |  | 7.7 |  |  |

opamp_loop at tt and clock_skew include their 30 samples. The other benches take under 3 CPU minutes at each corner, as the README's table shows.

## Cause

Three costs add up.

| Cost | CPU minutes | Why |
|---|---|---|
| filter_thd at four corners | 481 | each run is two whole-filter transients of 3.8 us, the 0.6 Vpp tone and the 0.06 Vpp tone that its gain is held against |
| opamp_loop's 30 mismatch samples | 276, with the nominal tt run | each sample takes about 10 CPU minutes against 1.5 for the nominal deck, because a sample's operating point of the deck's 20 op-amps needed gmin and source stepping, which the nominal deck at tt did not |
| filter_impulse at four corners | 182 | one whole-filter transient of 3.4 us each |

A whole-filter transient is 19000 Newton iterations for each 0.3 us, and the drawn core's 335 extracted transistors add 21 % a time point against its schematic (see the note on the filter's CPU time). filter_thd is the longest single run, so even on unlimited cores CI would take as long as one filter_thd.

## Fix

Four changes went in, each measured on its own bench at tt.

| Change | Run | Before | After |
|---|---|---|---|
| opamp_loop guesses every op-amp and cmfb node at its tt value (see the note on the mismatch samples' operating point) | `signoff sim signoff/sawladder.toml opamp_loop --corner tt --samples 30 -j 2` | about 400 CPU s a sample | about 20 CPU s a sample, 588 CPU s for all 30 |
| intcore's extracted netlist with its fingers merged, written by layout/extract.tcl (see the note on merged fingers) | `signoff sim signoff/intcore.toml core_loop --corner tt` | 335 to 359 CPU s | 17 to 19 CPU s |
| filter_thd's small tone stops after one tone period of record, at 2.9 us | a copy of filter_thd at tt | 3.8 us | 2.9 us of transient, gain error -0.0166 dB against -0.017 |
| filter_thd's maximum step is 200 ps | two copies of filter_thd at tt, run side by side | 60 minutes for the full-scale tone at 100 ps | 52 minutes, THD -58.528 against -58.523 dBc, output common mode 22.512 against 22.525 mV |

The copy with both filter_thd changes took 86.6 CPU minutes at tt with the per-finger core, against 112.8 before. The whole filter with the merged core was not timed. One sign-off run of the whole filter still takes well over the 30 minutes that CI aims at, so `signoff/pending` keeps run_time.

## After the ADC's load on both phases

The `.ci/run` of 1e4fcd7 on 2026-12-24 took 105.4 minutes on 8 cores, 84.9 of them for the specification's rows. filter_thd ran 60 to 68 minutes a corner and filter_impulse 38 to 42, about twice as long as in the run of 33c72e8, although model_match, which ran the whole filter's impulse and tone a second time, is gone. The same netlists took as long in `signoff sim` runs of one bench at a time on a busy machine. Three things changed in the whole filter between the two runs: a second sampler per side switching on the other phase, vcm's dummy switches with their inverters, and the 40800 um NMOS that decouples vcm. The next section measures each of them.

## What each change costs

Each short run is filter_impulse's deck from the CI run of 1e4fcd7 at tt, on a scratch copy of its netlists, stopped at 1.4 us (ready rises at 0.90 us) and run alone with ngspice-45 in batch on 2026-12-24, with `rusage all` after the tran line. One change at a time is taken out of the copy. The old design is the whole filter of 33c72e8, with its clkgen netlisted from that commit and its one-phase sampler gated by ideal sources. CPU seconds were read on a machine with 8 to 14 simulations on 8 cores, so the Newton iterations and time points are the figures to trust.

| Run | CPU s | Newton iterations | Time points | Accepted | Rejected | Iterations a point | vcm's ripple, 1 to 1.39 us |
|---|---|---|---|---|---|---|---|
| Design of 1e4fcd7, as in CI | 814 | 105986 | 34194 | 27301 | 6893 | 3.10 | 8.24 mV |
| Without the second sampler on each side | 782 | 106222 | 34275 | 27314 | 6961 | 3.10 | 8.24 mV |
| Without the 40800 um NMOS on vcm | 804 | 104989 | 34005 | 27251 | 6754 | 3.09 | 50.66 mV |
| Without vcm's dummies and their inverters | 626 | 85530 | 27811 | 23258 | 4553 | 3.08 | 11.93 mV |
| Without the dummies, their four inverters kept unloaded | 987 | 106874 | 33617 | 26857 | 6760 | 3.18 | 11.92 mV |
| Old design, 33c72e8 | 631 | 83033 | 27376 | 23352 | 4024 | 3.03 | 90.64 mV |

The old design's copy gives 90.6 mV of ripple and 29.1 mV of shift on vcm, which the design review read as 90.7 and 29.4 mV at tt, so the copy is that design.

The copy of the design as in CI gives exactly the CI run's time points and output up to 1.4 us, so a short run repeats what CI ran.

### Where the time goes

The three changes together take 28 % more Newton iterations than the old design, 105986 against 83033, and 29 % more CPU time. Nearly all of it is vcm's dummies and their inverters. Without them the run takes 85530 iterations, 3 % over the old design. The second sampler and the NMOS decoupling each change the count by less than 1 %. Every run takes 3.0 to 3.1 Newton iterations a time point, so the cost is in the number of time points, not in harder steps. The NMOS on vcm is one device of 2040 fingers and costs no more to evaluate than any other transistor.

Folding the accepted time points from 1 us to 1.4 us over the half period shows where they fall.

| Run | Points a half period | 0 to 0.4 ns after the clock edge | 0.4 to 1.1 ns | 1.1 to 1.5 ns | Rest of the phase |
|---|---|---|---|---|---|
| Design of 1e4fcd7 | 243.7 | 19.4 | 105.2 | 8.7 | 110.4 |
| Without the dummies and their inverters | 206.7 | 19.2 | 69.0 | 8.0 | 110.4 |
| Old design | 208.4 | 27.2 | 65.3 | 5.5 | 110.4 |

Between the edges every design steps at the 100 ps maximum. From 0.4 to 1.1 ns after each clock edge, while p1, p1d, p2 and p2d switch, the dummies add 36 time points a half period, in steps of about 7 ps, and half as many rejected points again (6893 against 4553). Most of it is the inverters. With the dummies taken out and their four inverters kept, the run takes 106874 iterations, as many as the design. Each inverter output is a fast node of its own, switching one gate delay after its phase, so each clock edge brings four more edges for the time step to follow.

A 28 % rise is not a doubling, and the rest is the machine. The CI runs of dd3fe08 and 33c72e8 simulated the same whole filter, whose netlists differ only in the twin capacitors' subcircuit names, and filter_impulse took 42.4 and 19.9 minutes at tt. Between them the drawn core's extraction script was split into two files, and its output was not compared. The run of 1e4fcd7 took 40.4 minutes for 28 % more work. The CPU time of one Newton iteration therefore varies by about two between CI runs, as the note on the filter's CPU time also found on the shared machine (118 s and 273 to 332 s for the same 19000 iterations). At this machine's speed on 2026-12-24, 7.3 to 7.7 ms an iteration, the design as in CI would take about 33 CPU minutes for the transistor run of filter_impulse at tt, scaled from the short run by its accepted points.

### Mend tried

No mend that keeps the circuit was found for the dummies' time points. Their four inverters add edges of their own beside p1, p1d, p2 and p2d, and writing them with other fingers or as other devices leaves those edges where they are. The NMOS decoupling costs nothing, so writing it otherwise gains nothing.

chgtol=1e-12 in the fixture's option line, ten times the present value, was tried with `signoff sim signoff/sawladder.toml filter_impulse --corner tt` on 2026-12-24, against the CI run of 1e4fcd7 at tt.

| Figure | CI run of 1e4fcd7 | chgtol=1e-12 | Change | Allowed |
|---|---|---|---|---|
| f3db | 9.94478 MHz | 9.94802 MHz | +0.033 % | 0.05 % |
| ripple | 0.23997 dB | 0.24105 dB | +0.0011 dB | 0.02 dB |
| atten_1p25fc | 48.6163 dB | 48.7672 dB | +0.151 dB | 0.02 dB, missed |
| atten_1p3fc | 37.8289 dB | 37.8469 dB | +0.018 dB | 0.02 dB |
| stopband_floor | 35.4359 dB | 35.4363 dB | +0.0004 dB | 0.02 dB |
| vcm_shift | 12.399 mV | 12.352 mV | -0.047 mV | 0.1 mV |
| vcm_ripple | 8.591 mV | 8.446 mV | -0.145 mV | 0.1 mV, missed |
| model_f3db | +0.4215 % | +0.3892 % | -0.032 % | 0.05 % |
| Accepted time points | 66182 | 49589 | -25 % | |
| Minutes | 40.4 for the bench in CI, about 33 CPU for the transistor run at this machine's speed | 24.0 CPU for the transistor run, read with ps every 10 s | about -27 % | |

It moves the attenuation at 1.25 fc by 0.15 dB and vcm's ripple by 0.15 mV, so it is not kept, and the fixture keeps chgtol=1e-13. The attenuation at 1.25 fc lies 50 kHz above the first notch and moves first with any change of the time grid, as the note on the filter's CPU time found.

### What is left

The whole filter's transient is about 33 CPU minutes a run at this machine's speed, against the 8 minutes of the plan, and the dummies are a fifth of it. The levers left change the bench or the design, not the simulator: filter_thd's two tones sharing one start-up, the sequencer's kit cells stopped after ready, and the dummies driven so that their edges fall with the switches' edges. The last is a change to the ladder. A short run of it, with each dummy gated straight by the other phase and its inverter left out, took 93404 iterations, between the design's 105986 and the 85530 with no dummies, but vcm's ripple from 1 to 1.39 us rose from 8.24 to 19.3 mV, since the dummies then close 0.3 to 0.4 ns after the switches open. It needs its own trial with the ripple and shift at every corner.

## Toward 25 minutes a run

The longest runs are the whole filter's transients, so each lever below was first measured on a short run and only then on filter_thd at tt. filter_thd's run of 2421213 in CI took 75.6 minutes at tt, 50 for the full-scale tone's 3.8 us and 26 for the small tone's 2.9 us, with 57535 and 43622 accepted time points. The start-up to ready at 0.9 us holds 13614 of them in each tone, as many a microsecond as the running filter.

### Short runs

Each short run is filter_thd's full-scale deck from the CI run of 2421213 at tt, stopped at 1.2 us, 0.3 us after ready, and run alone with ngspice-45 in batch on 2026-12-24 with `rusage` at 0.9 us and at the end. One change at a time is made on a scratch copy. The machine ran 5 to 8 other simulations on its 8 cores, so the iteration counts are the figures to trust, and CPU seconds compare only runs made the same hour.

| Run | Newton iterations to 0.9 us | to 1.2 us | Accepted points to 1.2 us | Rejected | Transient CPU s to 1.2 us | Output against the CI run, 0.95 to 1.19 us |
|---|---|---|---|---|---|---|
| Deck of 2421213, as in CI | not read | not read | 18158 in the CI run | not read | not read | the same deck |
| Sequencer as three ideal sources at the kit cells' times | 60804 | 80697 | 18174 | 5742 | 354.8 | 0.029 mV rms, 0.023 mV at most at the sampling instants |
| Sequencer's synthesised netlist co-simulated with Icarus through d_cosim | 60958 | 80829 | 18184 | 5762 | 347.3 | 0.029 mV rms, 0.022 mV at most at the sampling instants |

The short run of the CI deck itself, with a 0 V source in the sequencer's supply to read its current, was started in the same hour as the others and had not ended after 40 CPU minutes, against 6 for the other two, so its counts are not in the table. The CI run's own waveform gives its accepted points to 1.2 us.

Taking the sequencer's 448 kit-cell transistors out changes neither the time points nor the iterations a point, so the kit cells add no edges of their own for the time step to follow. They cost only their evaluation at every Newton iteration, which is where the saving lies. It follows that a clock gate after ready, which keeps the 448 transistors in the matrix and only stills them, can save little, and it was not run. The co-simulated netlist costs as much as ideal sources.

Co-simulation needs `set xtrtol=7` before the tran line. Without it ngspice cuts trtol from 7 to 1 for the whole circuit once any XSPICE device is present, which changes the time grid of every run. The input bridge is delayed by 0.175 ns and d_cosim's output by 1 ps, so that ready crosses 0.6 V at 0.900306 us against the kit cells' 0.900301 us.

### filter_thd's two tones in one run

The small tone now follows the full-scale record in the same run. The deck keeps the full-scale source as it is and adds a behavioural source in series on each side, exactly 0 V up to 3.8 us, that takes the tone down to a tenth over one tone period under a raised-cosine envelope. The smooth envelope excites little of the filter's own ringing. The small record starts at 4.8 us, 0.7 us after the envelope ends, and runs for one tone period, so the run stops at 5.1 us against 3.8 us and 2.9 us for the two runs before. That is 5.1 us of transient and one start-up against 6.7 us and two, 24 % fewer time points. The full-scale part of the run, up to 3.8 us, is the same circuit as before.

`measure/distortion.tcl` takes the small record's start as an eighth argument, so that filter_thd can read both records from the one waveform file.

### Runs of filter_thd at tt

| Run | State | Transient | Result |
|---|---|---|---|
| Two tones in one run, kit-cell sequencer, `signoff sim signoff/sawladder.toml filter_thd --corner tt` on a scratch copy of the project | stopped by hand after 42 CPU minutes, at an unknown point of its 5.1 us, to free its core | 5.1 us | none |
| Two tones in one run, sequencer co-simulated, model not run, same command on a second scratch copy | ended | 5.1 us, 337955 iterations, 77155 accepted and 25007 rejected points, 1541 CPU s | 25.8 minutes for the bench against 75.6 in CI |

The co-simulated run of both tones took 25.8 minutes on 2026-12-24, against 75.6 for filter_thd at tt in the CI run of 2421213, which also ran the model beside it. The table compares its figures with that CI run.

| Figure | CI run of 2421213 | Two tones in one run, co-simulated | Change | Allowed |
|---|---|---|---|---|
| ready_us | 0.900301 | 0.900321 | +0.02 ns | |
| power_mw | 18.2811 | 18.2738 | -0.040 % | 0.05 % |
| output_cm_offset_mv | 42.7679 | 42.7605 | -0.007 mV | 0.1 mV |
| thd_dbc | -85.757 | -85.892 | -0.135 dB | 0.02 dB, missed |
| image_dbc | -95.0714 | -95.0475 | +0.024 dB | 0.02 dB, missed |
| tone_vpp | 0.591543 | 0.591543 | 0 | 0.1 mV |
| small_vpp | 0.0591522 | 0.0591551 | +0.003 mV | 0.1 mV |
| gain_error_db | 0.0003 | -0.0001 | -0.0004 dB | 0.02 dB |

The power falls by the sequencer's own supply current, about 7 uW, which the co-simulated logic no longer draws. The THD and the image miss the allowed move. At -85.8 dBc a move of 0.135 dB is a change of about 0.25 uV in harmonics of a 0.59 V tone, the size of the numerical error that a different time grid brings, but this run alone can't tell the co-simulation's share from the grid's. The run of both tones with the kit cells, which would separate them, did not end.

### What is left

The sequencer's co-simulation and the two tones in one run are the two levers measured here. Neither is in the benches yet, since the THD and image moved by more than the allowed 0.02 dB and the kit-cell run that would tell the two levers apart did not end. Co-simulation changes what the whole-filter benches simulate, since the sequencer's supply current then leaves the power row, and that needs its own decision and a reading of the kit cells' current. The dummies' inverters, the other lever of weight, are a change to the ladder.
