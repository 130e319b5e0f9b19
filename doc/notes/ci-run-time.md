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
| Two tones in one run, kit-cell sequencer, `signoff sim signoff/sawladder.toml filter_thd --corner tt` on a scratch copy of the project | stopped after 42 CPU minutes, at an unknown point of its 5.1 us, to free its core | 5.1 us | none |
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

## Toward 45 minutes

The CI run of 96fe1ac on 2026-12-24 took 84 minutes on 8 cores, with filter_thd at 55 to 61 minutes a corner, filter_impulse at 34 to 38, image's 30 samples at 27 minutes before it failed (62 in the run of 2421213, and the planted fault twin_capacitor runs image again), clock_skew at 22 and opamp_loop at 10. CI may take 45 minutes on 8 cores, 300 CPU minutes of simulation in all and 25 minutes a run, with every row's corners, samples and limits as they are. A change was kept when, at one corner and side by side with the run before it, f3db moved by 0.05 % or less, the ripple and the attenuation rows by 0.02 dB or less, the DC gain by 1e-4 or less, the common-mode figures by 0.5 mV or less, and THD or a line below -70 dBc by 1 dB or less. For the mismatch benches each sample's figures, on the same seeds, had to hold the skew within 0.1 ps, the twin ratios within 1e-4 %, the windows within 1 ps and the loop margins within 0.1 deg.

| Lever | Bench | Before | After | Kept |
|---|---|---|---|---|
| The sequencer's gates co-simulated in Icarus | filter_impulse at tt | 22.4 CPU minutes | 12.7 | yes |
| Both tones in one run, kit cells | filter_thd at tt | 38.4 CPU minutes | 29.8 | yes |
| Both tones in one run, co-simulated | filter_thd at tt | 38.4 CPU minutes | 15.1, without the model | yes |
| The full-scale record from 2.0 us | filter_thd at every corner | 17.7 to 19.9 wall minutes | 16.3 to 17.8 | no, see below |
| The clock's edges read in the second period | image, clock_skew | 52.0 and 25.0 CPU s a sample | 20.3 and 13.6 | yes |
| The networks' slew step at 2 ns | image and the model's characterisation | 23.0 CPU s a network deck | 6.8 | yes |
| opamp_loop's current drive moved by alter | opamp_loop | 14.75 CPU s a sample | 11.26 | yes |
| A coarser maximum step on the clock's edges | image | 27.1 CPU s | 4 to 6 | no, the skew moved 0.11 ps |
| Half the model's settling substeps | the model's impulse | 17.2 CPU s | 10.7 | no, f3db moved 0.041 % and the attenuation 0.38 dB |

vcm's dummies and their four inverters, 28 % of the whole filter's time points, were left as they are, since whether they still earn their cost depends on the common-mode driver that is still to come.

### The sequencer co-simulated in filter_impulse

filter_impulse now simulates ctrl's synthesised gates in Icarus through ngspice's d_cosim in place of its 448 kit-cell transistors. The sequence still runs in every record, from rst_n and en through bias_en to ready, on the gates that synthesis builds. `synth/ctrl.tcl` writes the gates as Verilog beside their SPICE, and the Makefile's rule for ctrl's netlist compiles them with the kit's cell Verilog and a shell of one input and one output vector (`benches/ctrl_cosim.sv`) into `build/netlist/ctrl.vvp`. `benches/ctrl_cosim.spice` is the bench's view of ctrl, an adc_bridge, the d_cosim device and a dac_bridge in a `.subckt ctrl` with the kit cells' ports.

| Setting | Value | Why |
|---|---|---|
| `set xtrtol=7` before the tran line | trtol stays 7 | ngspice otherwise cuts trtol to 1 for the whole circuit once any XSPICE device is present |
| adc_bridge threshold | vdd/2 | the kit cells' switching point |
| adc_bridge delay | 0.175 ns | stands for the flops' clock to output |
| d_cosim delay | 1 ps | |
| dac_bridge levels and ramps | 0 to vdd, 60 ps | the kit cells' output edge |
| Time resolution of the gates | 10 ps, the kit cell models' own | see the 1 ps trial below |

d_cosim's vector ports take the first node of the SPICE vector as the highest bit of the Verilog vector. With the opposite order ready never rose in a test of ctrl alone.

#### Short runs

Each short run is filter_impulse's deck as `whole::deck` writes it at tt on the scratch copy /work/scratch/cosim/copy, stopped at 1.4 us (ready rises at 0.90 us), with `rusage all` after the tran line, run alone with ngspice-45 in batch on 2026-12-25. The kit-cell run and the first co-simulated run started together, and the second co-simulated run ran beside the sequencer's power deck, all among other simulations on the shared 8 cores.

| Run | CPU s | Newton iterations | Time points | Accepted | Rejected | ready crosses 0.6 V | Output against the kit cells, 0.95 to 1.39 us | At the sampling instants, 0.95 to 1.39 us |
|---|---|---|---|---|---|---|---|---|
| Kit cells, as in CI | 540.9 | 105986 | 34194 | 27301 | 6893 | 0.900299 us | | |
| Co-simulated, 0.175 ns, 60 ps ramps, 10 ps resolution | 287.9 | 105855 | 34229 | 27310 | 6916 | 0.900330 us | 0.0022 mV rms, 0.082 mV at most | 0.0003 mV rms, 0.0006 mV at most |
| Co-simulated, 0.14 ns, 80 ps ramps, 1 ps resolution | 284.5 | 105848 | 34220 | 27308 | 6910 | 0.900305 us | 0.0020 mV rms, 0.082 mV at most | 0.0003 mV rms, 0.0006 mV at most |

The kit-cell run repeats the iterations and time points of the short run of 1e4fcd7 above exactly. Co-simulation changes the time grid by 0.03 % and takes 47 % less CPU time, all of it in the evaluation of the 448 transistors at every Newton iteration. vcm differs by 0.022 mV rms and 0.21 mV at most, in the spikes at the clock edges.

#### The 1 ps trial

At 1 ps resolution, with the bridge's delay and ramps set so that ready crossed 0.6 V 6 ps after the kit cells, ngspice's Icarus shim printed four lines of `Error: time reversal (1.00263e-07->1.002481187e-07) in Icarus Shim VPI!`, two at bias_en's rise and two at ready's. The shim can't step the logic back when the analog side rejects a time point that the logic has already passed, so it applies the input up to 15 ps late and prints the error. It stays quiet for a reversal within one tick of the logic's resolution. At the kit models' 10 ps the same deck printed only d_cosim's notice `XSPICE time is behind vtime` with 5.3 ps between the two times, and no error. filter_impulse fails on any line that begins with Error, so the 1 ps run of `signoff sim` stopped after its transistor run (733.9 CPU s, 11.3 minutes) with no rows. Its waveform, measured with `measure/impulse.tcl`, gave the kept run's figures to within 0.0002 % in f3db, 0.0006 dB in the attenuation rows, 0.008 dB in the first notch, 5e-6 in the DC gain and 0.002 mV in the common-mode figures, so the resolution matters to no figure. The view keeps the kit models' 10 ps.

#### filter_impulse at tt

`signoff sim signoff/sawladder.toml filter_impulse --corner tt -j 1 --out RUN`, timed with `/usr/bin/time -v`, on 2026-12-25. The kit-cell run was made from the project at 808f921, the co-simulated run from a scratch copy of 808f921 with this change. Both ran among other simulations on the shared 8 cores.

| Figure | Kit cells | Co-simulated | Change | Allowed |
|---|---|---|---|---|
| f3db_mhz | 9.94478 | 9.94473 | -0.0005 % | 0.05 % |
| ripple_db | 0.239965 | 0.239939 | -0.00003 dB | 0.02 dB |
| atten_1p25fc_db | 48.6163 | 48.6083 | -0.0080 dB | 0.02 dB |
| atten_1p3fc_db | 37.8289 | 37.8273 | -0.0016 dB | 0.02 dB |
| stopband_floor_db | 35.4359 | 35.4351 | -0.0008 dB | 0.02 dB |
| notch2_db, 18.2285 MHz | 46.0518 | 46.0513 | -0.0005 dB | 0.02 dB |
| notch1_db, 12.374 MHz, a line below -70 dBc | 76.4597 | 76.3832 | -0.077 dB | 1 dB |
| dc_gain | 0.299522 | 0.299532 | +1.0e-5 | 1e-4 |
| output_cm_offset_mv | 41.506 | 41.508 | +0.002 mV | 0.5 mV |
| vcm_shift_mv | 12.3987 | 12.4018 | +0.003 mV | 0.5 mV |
| vcm_ripple_mv | 8.59147 | 8.5554 | -0.036 mV | 0.5 mV |
| model_f3db, f3db_error_pct | 0.3093 % | 0.3098 % | +0.0005 % | 0.05 % |
| ready_us | 0.900299 | 0.900330 | +31 ps | |
| CPU minutes, whole bench | 22.4 | 12.7 | -43 % | |
| Wall minutes, whole bench | 21.4 | 11.9 | -45 % | |

Every figure moves by far less than it may, so the change is kept in filter_impulse. Both runs end with exit status 1 because vcm_shift misses its limit, as before and as `signoff/pending` records. The transistor run's own CPU time was not read apart from the bench's; the short runs give its share.

#### Checks on the whole filter's deck

`whole::deck` puts a bench file that names `$ROOT` into the deck in place of its `.include`, with the root put in, since ngspice maps no root in an included file and d_cosim needs the program's full path. It fails at once when that file names a program that is missing, because d_cosim runs on with no logic behind it and only warns. `whole::printed` fails a run whose log says ngspice reduced trtol to 1, or that d_cosim's port counts are mismatched.

#### filter_thd's deck

filter_thd's full-scale deck with the same two changes, stopped at 1.0 us with a 200 ps maximum step, ran in 198.9 CPU s at tt on 2026-12-25 with 67481 Newton iterations and 15143 accepted points. ready crossed 0.6 V at 0.900326 us against 0.900301 in the CI run of 2421213, and the log held no reversal error nor notice. filter_thd itself was not changed or run whole.

#### The sequencer's own power

Without the kit cells the whole filter no longer draws the sequencer's supply current. `benches/ctrl_power.sp` runs the kit-cell ctrl alone at 40 MHz, with the whole-filter fixture's clock, rst_n and en, from 0 through ready to 1.2 us, and averages its supply power over the 8 clock periods from 1.0 to 1.2 us. `whole::sequencer_power SETUP` runs it at the bench's corner through the sign-off header and fails when ready rises after 1.0 us, when bias_en does not rise before ready, or when the power is not above zero.

| Maximum step | Power at tt | CPU s |
|---|---|---|
| 5 ps, to 1.4 us | 7.1959 uW | not read |
| 25 ps, to 1.2 us, as kept | 7.1964 uW | 164.5 |
| 50 ps, to 1.2 us | 6.8225 uW | 88.9 |
| 100 ps, to 1.2 us | 6.6717 uW | 51.0 |

At tt the kit cells draw 7.196 uW after ready (`whole::sequencer_power` on the scratch copy with the sign-off header of tt, 2026-12-25, ready at 0.90031 us). That is 0.04 % of filter_thd's 18.28 mW, near the -0.040 % by which co-simulation moved the power in the two-tone run above. The deck was not run at the other corners.

#### The other corners

filter_impulse with the co-simulated gates was then run at ss_hot, ss_cold and ff_cold with `signoff sim signoff/sawladder.toml filter_impulse --corner CORNER -j 1` on a scratch copy of e68b132 on 2026-12-25, the three side by side with one other simulation. No log printed a reversal error, and every figure matches the CI run of 96fe1ac to the digits that the README gives.

| Figure | ss_hot, CI of 96fe1ac | ss_hot, co-simulated | ss_cold, CI | ss_cold, co-simulated | ff_cold, CI | ff_cold, co-simulated |
|---|---|---|---|---|---|---|
| f3db_mhz | 9.971 | 9.97081 | 9.913 | 9.91321 | 9.957 | 9.95695 |
| atten_1p25fc_db | 35.05 | 35.0494 | 35.09 | 35.0867 | 51.46 | 51.4807 |
| ripple_db | 0.404 | 0.403902 | 0.312 | 0.312195 | 0.214 | 0.214476 |
| atten_1p3fc_db | 32.36 | 32.3552 | 31.98 | 31.9734 | 43.17 | 43.1702 |
| stopband_floor_db | 31.26 | 31.2561 | 30.96 | 30.9608 | 38.74 | 38.7353 |
| vcm_shift_mv | 27.07 | 27.0736 | 22.04 | 22.0449 | 5.234 | 5.2423 |
| vcm_ripple_mv | 7.947 | 7.91629 | 7.258 | 7.29111 | 9.980 | 9.94781 |
| model_f3db, % | -0.225 | -0.2247 | 0.466 | 0.4663 | 0.361 | 0.362 |
| CPU minutes, whole bench | | 11.7 | | 12.7 | | 12.5 |
| Wall minutes, whole bench | | 11.1 | | 12.1 | | 12.0 |

### filter_thd's two tones in one run

#### Both tones in one run with the kit-cell sequencer

filter_thd now runs its small tone in the same transient as its full-scale tone. The full-scale source is as before. A behavioural source in series on each side is exactly 0 V up to 3.8 us and then takes the tone down to a tenth over one tone period under a raised-cosine envelope. The small record is one tone period from 4.8 us, so the run stops at 5.1 us. `measure/distortion.tcl` reads both records from the one waveform, and it now fails when the small record overlaps the full-scale record in that waveform, as it would if the small record's start were left out.

Both runs below are `signoff sim signoff/sawladder.toml filter_thd --corner tt -j 1` under `/usr/bin/time -v` on 2026-12-25, with the sequencer in kit cells and the model beside the transistors. The run before is the bench of 808f921 with its two transients. The other is a scratch copy of 808f921 with the new `benches/filter_thd.sp`, `benches/filter_thd.tcl` and `measure/distortion.tcl`, and with `rusage all` after the deck's last line to count the time points. The two ran at the same time on a machine with 5 to 6 other simulations on its 8 cores. The run before's time points are the lines of its two waveform files.

| Figure | Two runs, 808f921 | Both tones in one run | Change | Allowed |
|---|---|---|---|---|
| ready_us | 0.900301 | 0.900301 | 0 | |
| power_mw | 18.2811 | 18.2811 | 0 | |
| output_cm_offset_mv | 42.7679 | 42.7679 | 0 | 0.5 mV |
| thd_dbc | -85.7570 | -85.7571 | -0.0001 dB | 1 dB |
| image_dbc | -95.0714 | -95.0714 | 0 | 1 dB |
| tone_vpp | 0.591543 | 0.591543 | 0 | |
| small_vpp | 0.0591522 | 0.0591551 | +4.9e-5 of itself | |
| gain_error_db | 0.0003 | -0.0001 | -0.0004 dB, 4.6e-5 of the gain | 1e-4 of the gain, 0.00087 dB |
| model_thd_dbc | -91.2780 | -91.2780 | 0 | 1 dB |
| thd_error_db | -5.5209 | -5.5209 | 0 | |
| model_image_dbc | -161.0745 | -161.0745 | 0 | |
| image_error_db | 0 | 0 | 0 | |
| Transient | 3.8 us and 2.9 us | 5.1 us | | |
| Accepted time points | 57535 and 43622, 101157 in all | 77113, with 24974 rejected and 337522 Newton iterations | -23.8 % | |
| CPU minutes, the whole bench | 38.4 | 29.8 | -22.6 % | |
| CPU minutes, the transistor transient | not read | 28.0 | | |
| Wall minutes, the whole bench | 36.8 | 28.1 | -23.6 % | |

Every figure holds the allowed move, so the change is kept. Up to 3.8 us the one run has exactly the time points of the full-scale run before it, and its output differs by 83 nV at most over the full-scale record, the rounding of the one more source in the matrix. The THD and the image therefore do not move, and the 0.135 dB and 0.024 dB that the co-simulated run of both tones moved them by (see "filter_thd's two tones in one run") come from the co-simulation and not from the shared run. The kit-cell run took 337522 iterations and 77113 accepted points against the co-simulated run's 337955 and 77155, so the kit cells change the time grid by less than 0.1 %, and their cost is in their evaluation, as the short runs found (see "Short runs").

The gain moves only through the small record's start. The small tone reads 4.9e-5 above the run before, and the model's linear network puts the same record 6.0e-5 above its settled level.

With the sequencer in kit cells the bench takes 28.1 minutes at tt, over the 25 minutes that one run may take.

#### Settle before the small record

The filter's slowest pole rings with a time constant of about 0.2 us, and the step down to the small tone excites it. The table reads the small tone over one tone period from each start, in the transistor waveform of the run above and in the model's linear network at the same corner, with its parameters from that run's characterisation and the same envelope on samples every half period. Each is given against its own record from 4.8 us.

| Record start | Transistors | Model | small_vpp on transistors | gain_error_db's move against the two runs |
|---|---|---|---|---|
| 4.40 us | +9.9e-5 | +7.9e-5 | | |
| 4.50 us | +4.4e-4 | +4.2e-4 | | |
| 4.60 us | -4.0e-4 | -4.1e-4 | 0.0591314 | +0.0031 dB |
| 4.65 us | +1.2e-4 | +1.2e-4 | 0.0591621 | -0.0015 dB |
| 4.70 us | +2.8e-5 | +1.2e-5 | 0.0591568 | -0.0007 dB |
| 4.75 us | -1.9e-4 | -2.1e-4 | 0.0591439 | +0.0012 dB |
| 4.80 us | 0 | 0 | 0.0591551 | -0.0004 dB |

The transistors follow the model to within 4e-5 from 4.4 us on, so the model's residual of 6.0e-5 at 4.8 us is the record's own error, and it falls by a factor of about 2.7 each 0.2 us after that. No earlier start holds 1e-4 of the gain but 4.70 and 4.725 us, which lie on a null of the ringing 0.075 us from starts that miss, and would save 0.1 us of 5.1, 2 % of the run, so the record keeps 4.8 us. With an envelope of 0.15 to 0.9 us in place of one tone period, the earliest start from which every start in the next 0.1 us holds 1e-4 on the model lies between 4.65 us (a 0.4 us envelope) and 5.1 us, since a slower step excites less ringing but ends later. No envelope saves more than 0.15 us, 3 % of the run, so none was run on transistors. The small record is already one tone period, the shortest that holds a whole period of the tone.

#### The full-scale record from 2.0 us

A second scratch copy moves the full-scale record to 2.0 us, 1.1 us after ready, with the step down at 3.2 us, the small record at 4.2 us and the run's end at 4.5 us. Its power and output common mode are averaged from 2.0 to 3.19 us. It ran with the same command on the same day, with 4 to 6 other simulations on the machine. The waveform of the run above gives the full-scale figures for other record starts, read with the distortion script's own procedures.

| Full-scale record start | thd_dbc | image_dbc |
|---|---|---|
| 1.4 us | -82.553 | -94.454 |
| 1.6 us | -84.324 | -95.218 |
| 1.8 us | -85.202 | -95.071 |
| 2.0 us | -85.505 | -95.057 |
| 2.2 us | -85.649 | -95.089 |
| 2.4 us | -85.731 | -95.073 |
| 2.6 us, the bench | -85.757 | -95.071 |

| Figure | Both tones, record from 2.6 us | Both tones, record from 2.0 us | Change | Allowed |
|---|---|---|---|---|
| ready_us | 0.900301 | 0.900301 | 0 | |
| power_mw | 18.2811 | 18.2811 | 0 | |
| output_cm_offset_mv | 42.7679 | 42.7614 | -0.0065 mV | 0.5 mV |
| thd_dbc | -85.7571 | -85.5045 | +0.253 dB | 1 dB |
| image_dbc | -95.0714 | -95.0566 | +0.015 dB | 1 dB |
| tone_vpp | 0.591543 | 0.591543 | 0 | |
| small_vpp | 0.0591551 | 0.0591551 | 0 | |
| gain_error_db | -0.0001 | -0.0001 | 0 | 1e-4 of the gain |
| thd_error_db | -5.5209 | -5.7735 | -0.253 dB | |
| Transient | 5.1 us | 4.5 us | | |
| Accepted time points | 77113 | 68023, with 22051 rejected and 297959 Newton iterations | -11.8 % | |
| CPU minutes, the transistor transient | 28.0 | 24.7 | | |
| Wall minutes, the whole bench | 28.1 | 24.8 | | |

Every figure holds the allowed move at tt. The THD reads 0.25 dB higher because the record holds more of the start-up's tail, and the earlier the record, the faster that grows, by 0.9 dB at 1.8 us. The bench keeps its record at 2.6 us, since this was run at tt alone and the slower corners' common mode and distortion were not read from 2.0 us. At 24.8 minutes it lies within 25 minutes by less than the spread of one run's time between hours on this machine.

#### Both tones in one run with the sequencer co-simulated

A third scratch copy, of e68b132 with the new filter_thd files, includes `benches/ctrl_cosim.spice` in place of the kit cells' netlist and sets `xtrtol=7` before the tran line, as filter_impulse does. Its filter_thd.tcl skips the model at tt, so that the run held one simulation. It ran with the same command on 2026-12-25, beside the copy with the record from 2.0 us for its first 4 minutes.

| Figure | Two runs, kit cells, 808f921 | Both tones, kit cells | Both tones, co-simulated | Change against the two runs | Allowed |
|---|---|---|---|---|---|
| ready_us | 0.900301 | 0.900301 | 0.900326 | +0.025 ns | |
| power_mw | 18.2811 | 18.2811 | 18.2738 | -0.0073 mW | |
| output_cm_offset_mv | 42.7679 | 42.7679 | 42.7605 | -0.0074 mV | 0.5 mV |
| thd_dbc | -85.7570 | -85.7571 | -85.8920 | -0.135 dB | 1 dB |
| image_dbc | -95.0714 | -95.0714 | -95.0475 | +0.024 dB | 1 dB |
| tone_vpp | 0.591543 | 0.591543 | 0.591543 | 0 | |
| small_vpp | 0.0591522 | 0.0591551 | 0.0591551 | +4.9e-5 of itself | |
| gain_error_db | 0.0003 | -0.0001 | -0.0001 | -0.0004 dB | 1e-4 of the gain, 0.00087 dB |
| Accepted time points | 101157 | 77113 | 77147, with 24982 rejected | -23.7 % | |
| Newton iterations | not read | 337522 | 337860 | | |
| CPU minutes, the transistor transient | not read | 28.0 | 15.2 | | |
| Wall minutes, the whole bench | 36.8 | 28.1 | 15.3, with no model | | |

The co-simulated run repeats the THD, image and output common mode of the co-simulated run of 2026-12-24 to the last digit, so the 0.135 dB and 0.024 dB are the co-simulation's time grid, and both now hold the 1 dB allowed for lines below -70 dBc. The power falls by the sequencer's own supply current, which the co-simulated logic does not draw and which `whole::sequencer_power` gives from the kit cells' own deck. At the same time points the kit cells take 12.8 of the 28.0 CPU minutes, 46 %. With both levers filter_thd at tt takes 15.3 minutes, within the 25 minutes of one run.

#### filter_thd at every corner

The kept filter_thd, both tones in one run with the sequencer co-simulated and the kit cells' power added at tt, was run at all four corners from a scratch copy of the project as committed in f0a13d5, beside a second copy whose full-scale record starts at 2.0 us, its small tone stepping down at 3.2 us and the run ending at 4.5 us. The eight runs of `signoff sim signoff/sawladder.toml filter_thd --corner CORNER -j 1` ran side by side on the 8 cores on 2026-12-25, so the times are those of a loaded machine, as in CI. The CI columns are from the run of 96fe1ac, which ran the two tones apart on the kit cells.

| Figure | Corner | CI of 96fe1ac | Record from 2.6 us, kept | Record from 2.0 us |
|---|---|---|---|---|
| thd_dbc | tt | -85.757 | -85.892 | -85.632 |
| thd_dbc | ss_hot | -75.05 | -74.853 | -74.985 |
| thd_dbc | ss_cold | -76.99 | -76.912 | -76.793 |
| thd_dbc | ff_cold | -86.01 | -85.878 | -85.181 |
| image_dbc | tt | -95.071 | -95.048 | -95.023 |
| image_dbc | ss_hot | -79.67 | -79.668 | -79.663 |
| image_dbc | ss_cold | -87.87 | -87.941 | -87.967 |
| image_dbc | ff_cold | -102.1 | -102.033 | -101.868 |
| output_cm_offset_mv | tt | 42.77 | 42.7605 | 42.7566 |
| output_cm_offset_mv | ss_hot | 64.75 | 64.7493 | 64.7422 |
| output_cm_offset_mv | ss_cold | 53.18 | 53.174 | 53.1733 |
| output_cm_offset_mv | ff_cold | 38.49 | 38.4954 | 38.4879 |
| gain_error_db | tt | 0.0003 | -0.0001 | -0.0001 |
| gain_error_db | ss_hot | -0.0004 | -0.0007 | -0.0008 |
| gain_error_db | ss_cold | -0.0032 | -0.0035 | -0.0035 |
| gain_error_db | ff_cold | 0.0005 | 0.0001 | 0.0001 |
| power_mw | tt | 18.28 | 18.281, of which 0.0072 the kit cells' own run | 18.281 |
| Wall minutes | tt, ss_hot, ss_cold, ff_cold | 61.1, 55.4, 60.2, 60.1 | 18.4, 17.7, 19.9, 19.4 | 16.6, 16.3, 17.8, 17.2 |
| CPU minutes, the whole bench | tt, ss_hot, ss_cold, ff_cold | | 21.8, 16.5, 18.4, 17.8 | 19.9, 14.9, 16.5, 15.9 |

The kept bench holds every row as the CI run gave it, and the co-simulation's time grid moves the THD by 0.08 to 0.2 dB. It takes 17.7 to 19.9 minutes a corner on a loaded machine, within the 25 minutes of one run. The record from 2.0 us would save about 2 minutes a corner, but at ff_cold it reads the THD 0.70 dB higher than the record from 2.6 us, because the record then holds more of the start-up's tail. That is most of the 1 dB allowed, for 10 % of a run, so the record stays at 2.6 us.

#### The co-simulated program's path

The first try of these eight runs, from scratch copies in folders whose names held capitals, printed `Unable to open input file` for ctrl.vvp. ngspice lowercases the deck's text, quoted strings too, so the program's full path named a folder that does not exist. d_cosim then ran with no logic and warned of mismatched port counts, three of the eight runs made no progress in 11 minutes, and all eight were stopped. `whole::rooted` now copies each file that a bench file names into the run folder and names it there by its bare name, which must be in lower case, and a unit test runs the co-simulated view alone from a folder whose name holds capitals and reads ready at 0.9003 us.

### The mismatch benches and the model's characterisation

The mismatch rows run 30 samples at tt, and the whole-filter benches characterise the model's blocks beside their transistor runs at every corner. In the CI run of 2421213 image took 62.2 minutes for its 30 samples, and the planted fault twin_capacitor runs image again. clock_skew took 21.6 minutes and opamp_loop 10.3 at tt. This section measures where one sample's time goes and cuts what no figure needs. No row's corners, samples or limits change.

Every run below was made on 2026-12-25 with `signoff sim signoff/sawladder.toml BENCH --corner tt --samples N -j 1` on two scratch copies of the project at 808f921, one as it stands and one with the changes, on the same seeds. CPU seconds come from `/usr/bin/time` around every ngspice, iverilog and vvp call. The machine ran 5 to 8 other simulations on its 8 cores, so CPU seconds compare only runs made in the same hour, and the CI machine took about 2.4 times as long for the same image sample.

#### Where one sample's time goes

| Step | What it runs | CPU s a sample before | Time points |
|---|---|---|---|
| image, edges deck | twin_ratio's AC and clock_skew's clock generator, 130 ns at a 2 ps maximum step | 27.1 | 65107 |
| image, network deck | the five op-amps in their networks: DC sweep 0.2 s, AC 0.4 s, then a slew step at 20 ns in a 60 ns transient at a 10 ps maximum step, 21.7 s | 23.0 | 6020 |
| image, phases deck | one switch and the ADC sampler, AC only | 0.1 | |
| image, model | iverilog and vvp, the linear tone | 1.7 | |
| image, whole sample | | 52.0 | |
| clock_skew | 130 ns at a 2 ps maximum step | 25.0 | 65107 |
| opamp_loop | parse 2.1 s, operating point 1.7 s, voltage-injection AC 2.5 s, alterparam and reset 2.2 s, current-injection AC 2.0 s, measures 0.9 s | 14.75 | |
| whole-filter model side at ss_hot | network deck 24.6 s, phases deck with clock_skew's clock generator over 130 ns 26.8 s, model impulse 18.4 s | 69.8 | |

Both clock transients step at the 2 ps maximum for their whole 130 ns, and the network's slew step spends 2000 points before its step and 4000 after it, where the fastest rate comes within 1 ns of the step.

#### Trials

| Trial | Run | Figures against the bench as it stands | CPU | Kept |
|---|---|---|---|---|
| Edges deck, maximum step 10 ps, stop 105 ns | the edges deck of image's sample 1, run alone in ngspice | skew -0.11 ps, windows -0.5 and -0.9 ps | 5.9 s against 29.2 s | no, the skew moves more than 0.1 ps |
| Edges deck, maximum step 20 ps, stop 105 ns | the same | skew -0.04 ps, windows -0.65 and -0.74 ps | 4.1 s | no, the move does not fall with the step, so no coarse step can be trusted |
| Edges deck, trtol=1 with 20 and 50 ps maximum steps | the same | skew +0.11 and +0.12 ps | 4.7 and 3.5 s | no |
| Edges deck, tran start at 74 ns | the same | every figure equal | 52589 points against 65107 | not a lever: ngspice keeps the 2 ps maximum before the start too, and the saving is the stop at 105 ns |
| clock_skew's clock generator measured in the first, second, third and fourth periods | clock_skew's deck at seeds 1 to 3, 130 ns, run alone in ngspice | second and third period equal to 0.01 ps, the fourth within 0.05 ps, the first's window1 0.1 ps off | | the second period taken |
| Edges and clock_skew measured in the second period, runs stopped at 55 and 70 ns | signoff sim of image (6 samples) and clock_skew (10, then 30 samples) | see the tables below | see below | yes |
| Network's slew step at 20 ns, stop 30 ns | the network deck of image's sample 1, run alone in ngspice | slew equal to 6 digits | 3020 points against 6020 | superseded by the next |
| Network's slew step at 2 ns, stop 15 ns | the same, then signoff sim of image (6 samples) and the model side at tt and ss_hot | slew equal to 6 digits in every image sample and at ss_hot, one op-amp's slew 3.47149e8 against 3.4715e8 V/s at tt | 6.8 s against 23.0 s a deck | yes |
| opamp_loop's current-injection run by alter of each probe's AC magnitude, without alterparam and reset | the deck of sample 1 run alone in ngspice, both copies at once, then signoff sim of tt and 6 samples, then 30 | all 735 printed figures of tt and 6 samples equal to the last digit | 11.26 s against 14.75 s, run side by side | yes |
| Model's settling substeps 32 instead of 64 | model/run.tcl impulse on the ss_hot parameter file | model f3db -0.041 %, atten_1p25fc +0.38 dB | 10.7 s against 17.2 s | no, it spends most of the 0.05 % allowed, and substeps is the model's own accuracy |

ngspice rounds each meas result to 7 significant digits. clock_skew's p2 fall near 101.5 ns was therefore read in steps of 0.1 ps, and the skew it gave carries up to 0.05 ps of rounding. The second period's edges near 39 to 52 ns are read in steps of 0.01 ps. That rounding is the whole of the moves in the tables below.

#### image, 6 samples

Run on the same seeds at the same hour, 6 samples each. The twins' values and both windows are equal in every sample's parameter file, and so are the op-amps but for one op-amp's slew in sample 5, 3.1459e8 against 3.14591e8 V/s, which the linear tone does not use. Only the skew moves, by 0.05 ps at most.

| Sample | skew_ps before | after | window1_ns before | after | window2_ns before | after | twin_worst_pct before | after | image_ratio before | after | move |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -6.28 | -6.24 | 12.0635 | 12.0635 | 12.0507 | 12.0507 | 0.1261 | 0.1261 | 3.39873e-05 (-89.37 dBc) | 3.39884e-05 (-89.37 dBc) | +0.0003 dB |
| 2 | -3.86 | -3.83 | 12.0634 | 12.0634 | 12.0467 | 12.0467 | -0.1220 | -0.1220 | 7.80818e-05 (-82.15 dBc) | 7.80826e-05 (-82.15 dBc) | +0.0001 dB |
| 3 | 8.11 | 8.11 | 12.0517 | 12.0517 | 12.0608 | 12.0608 | -0.1811 | -0.1811 | 7.44504e-05 (-82.56 dBc) | 7.44504e-05 (-82.56 dBc) | +0.0000 dB |
| 4 | -7.69 | -7.64 | 12.0664 | 12.0664 | 12.0487 | 12.0487 | -0.1019 | -0.1019 | 6.41609e-05 (-83.85 dBc) | 6.41595e-05 (-83.85 dBc) | -0.0002 dB |
| 5 | -5.42 | -5.37 | 12.0574 | 12.0574 | 12.0495 | 12.0495 | 0.1255 | 0.1255 | 2.98826e-05 (-90.49 dBc) | 2.98815e-05 (-90.49 dBc) | -0.0003 dB |
| 6 | 10.04 | 10.04 | 12.0495 | 12.0495 | 12.0537 | 12.0537 | 0.1462 | 0.1462 | 1.85524e-05 (-94.63 dBc) | 1.85524e-05 (-94.63 dBc) | +0.0000 dB |

| Step | CPU s a sample before | after |
|---|---|---|
| edges deck | 27.1 | 11.4 |
| network deck | 23.0 | 6.8 |
| phases deck | 0.1 | 0.1 |
| model | 1.7 | 1.9 |
| whole sample | 52.0 | 20.3 |

image's 30 samples on the copy with the changes, run at a busier hour at 21.6 CPU s a sample, give the rows as the README gives them from `signoff sim` of image at 7d99f84.

| Row | signoff sim at 7d99f84 | After, 30 samples |
|---|---|---|
| image, 3 sigma | 0.0001954 | 0.0001953815 |
| image_worst | 0.0001646, sample 19 | 0.000164557, sample 19 |

#### clock_skew, 30 samples

Run on the same seeds at the same hour, 30 samples each. Every move is within the 0.05 ps of rounding that the fourth period's p2 and p1 edges carried, or 0.1 ps for clock_skew_next_ps, whose two edges both carried it. The largest moves are 0.05 ps for clock_skew_ps and delayed_skew_ps and 0.09 ps for clock_skew_next_ps, against 0.1 ps allowed.

| Row | Before | After | Allowed |
|---|---|---|---|
| clock_skew, sigma of 30 | 5.772649 ps | 5.773268 ps | 0.1 ps a sample |
| clock_skew_mean | -2.586 ps | -2.584667 ps | 0.1 ps a sample |
| CPU s a sample | 24.98 | 13.62 | |

| Sample | clock_skew_ps before | after | move | clock_skew_next_ps before | after | move | delayed_skew_ps before | after | move |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -2.84 | -2.8 | +0.04 | 2.8 | 2.8 | +0 | -6.54 | -6.51 | +0.03 |
| 2 | 8.39 | 8.36 | -0.03 | -8.4 | -8.36 | +0.04 | 4.07 | 4.1 | +0.03 |
| 3 | 8.16 | 8.21 | +0.05 | -8.2 | -8.21 | -0.01 | 10.53 | 10.55 | +0.02 |
| 4 | 11.49 | 11.5 | +0.01 | -11.5 | -11.5 | +0 | 13.39 | 13.38 | -0.01 |
| 5 | -5.68 | -5.66 | +0.02 | 5.7 | 5.66 | -0.04 | -7.36 | -7.36 | +0 |
| 6 | -9.2 | -9.19 | +0.01 | 9.2 | 9.19 | -0.01 | -8.84 | -8.8 | +0.04 |
| 7 | 5.7 | 5.71 | +0.01 | -5.7 | -5.71 | -0.01 | 3.71 | 3.75 | +0.04 |
| 8 | -2.41 | -2.38 | +0.03 | 2.4 | 2.38 | -0.02 | -0.5 | -0.5 | +0 |
| 9 | -8.96 | -8.96 | +0 | 9 | 8.96 | -0.04 | -14.68 | -14.7 | -0.02 |
| 10 | -6.07 | -6.06 | +0.01 | 6.1 | 6.06 | -0.04 | -8.5 | -8.52 | -0.02 |
| 11 | -2.72 | -2.77 | -0.05 | 2.7 | 2.77 | +0.07 | -2.23 | -2.21 | +0.02 |
| 12 | -3.72 | -3.76 | -0.04 | 3.7 | 3.76 | +0.06 | -4.85 | -4.84 | +0.01 |
| 13 | -8.49 | -8.45 | +0.04 | 8.5 | 8.45 | -0.05 | -8.79 | -8.75 | +0.04 |
| 14 | 0.88 | 0.87 | -0.01 | -0.9 | -0.87 | +0.03 | 2.14 | 2.13 | -0.01 |
| 15 | -7.11 | -7.07 | +0.04 | 7.1 | 7.07 | -0.03 | -7.8 | -7.78 | +0.02 |
| 16 | -7.94 | -7.99 | -0.05 | 7.9 | 7.99 | +0.09 | -9.55 | -9.6 | -0.05 |
| 17 | -3.13 | -3.1 | +0.03 | 3.1 | 3.1 | +0 | -1.16 | -1.21 | -0.05 |
| 18 | 3.97 | 3.99 | +0.02 | -4 | -3.99 | +0.01 | 4.57 | 4.56 | -0.01 |
| 19 | -7.03 | -7.07 | -0.04 | 7 | 7.07 | +0.07 | -9.35 | -9.36 | -0.01 |
| 20 | -7.15 | -7.12 | +0.03 | 7.1 | 7.12 | +0.02 | -9.58 | -9.6 | -0.02 |
| 21 | -8.58 | -8.58 | +0 | 8.6 | 8.58 | -0.02 | -9.63 | -9.64 | -0.01 |
| 22 | -7.59 | -7.56 | +0.03 | 7.6 | 7.56 | -0.04 | -7.46 | -7.48 | -0.02 |
| 23 | -2.97 | -2.98 | -0.01 | 3 | 2.98 | -0.02 | -3.01 | -3.05 | -0.04 |
| 24 | -6.32 | -6.34 | -0.02 | 6.3 | 6.34 | +0.04 | -6.97 | -7.01 | -0.04 |
| 25 | 6.22 | 6.21 | -0.01 | -6.2 | -6.21 | -0.01 | 7.8 | 7.78 | -0.02 |
| 26 | -3.12 | -3.07 | +0.05 | 3.1 | 3.07 | -0.03 | -6.87 | -6.92 | -0.05 |
| 27 | -5.83 | -5.86 | -0.03 | 5.8 | 5.86 | +0.06 | -2.57 | -2.59 | -0.02 |
| 28 | -3.1 | -3.13 | -0.03 | 3.1 | 3.13 | +0.03 | -6.06 | -6.07 | -0.01 |
| 29 | -3.32 | -3.34 | -0.02 | 3.3 | 3.34 | +0.04 | -9.33 | -9.37 | -0.04 |
| 30 | 0.89 | 0.85 | -0.04 | -0.9 | -0.85 | +0.05 | -0.01 | -0.03 | -0.02 |

#### opamp_loop, tt and 30 samples

Every one of the 3255 figures that the nominal run and the 30 samples print is equal before and after, to the last digit printed. The two 30-sample runs were not made in the same hour, 13.29 against 11.40 CPU s a run, and the deck of sample 1 run twice at once took 14.75 against 11.26 s.

| Row | Before | After |
|---|---|---|
| loop_dm_mismatch | 65.9102 deg, sample 14 | 65.9102 deg, sample 14 |
| loop_cm_mismatch | 91.998 deg, sample 6 | 91.998 deg, sample 6 |
| output_cm_mismatch | 48.9136 mV, sample 7 | 48.9136 mV, sample 7 |

| Run | pm_dm_deg before | after | pm_cm_deg before | after | output_cm_offset_mv before | after |
|---|---|---|---|---|---|---|
| tt | 67.1296 | 67.1296 | 93.4323 | 93.4323 | 31.712 | 31.712 |
| sample 1 | 66.1469 | 66.1469 | 93.0162 | 93.0162 | 43.6942 | 43.6942 |
| sample 2 | 66.4441 | 66.4441 | 93.2567 | 93.2567 | 43.5766 | 43.5766 |
| sample 3 | 66.5153 | 66.5153 | 92.7046 | 92.7046 | 37.9566 | 37.9566 |
| sample 4 | 67.3996 | 67.3996 | 93.2706 | 93.2706 | 40.3162 | 40.3162 |
| sample 5 | 66.0963 | 66.0963 | 93.0393 | 93.0393 | 42.6698 | 42.6698 |
| sample 6 | 67.7001 | 67.7001 | 91.998 | 91.998 | 34.6365 | 34.6365 |
| sample 7 | 66.6998 | 66.6998 | 92.4329 | 92.4329 | 48.9136 | 48.9136 |
| sample 8 | 67.0796 | 67.0796 | 93.0478 | 93.0478 | 38.0059 | 38.0059 |
| sample 9 | 66.8799 | 66.8799 | 93.0991 | 93.0991 | 38.5415 | 38.5415 |
| sample 10 | 66.1257 | 66.1257 | 93.0042 | 93.0042 | 41.5825 | 41.5825 |
| sample 11 | 65.9525 | 65.9525 | 92.912 | 92.912 | 37.4291 | 37.4291 |
| sample 12 | 66.0752 | 66.0752 | 93.195 | 93.195 | 42.6825 | 42.6825 |
| sample 13 | 67.4297 | 67.4297 | 93.4759 | 93.4759 | 41.4997 | 41.4997 |
| sample 14 | 65.9102 | 65.9102 | 93.3223 | 93.3223 | 40.6376 | 40.6376 |
| sample 15 | 66.8049 | 66.8049 | 93.175 | 93.175 | 29.1292 | 29.1292 |
| sample 16 | 66.1579 | 66.1579 | 93.0355 | 93.0355 | 47.5202 | 47.5202 |
| sample 17 | 65.9605 | 65.9605 | 93.1176 | 93.1176 | 38.9664 | 38.9664 |
| sample 18 | 67.6138 | 67.6138 | 93.2778 | 93.2778 | 38.9835 | 38.9835 |
| sample 19 | 67.2911 | 67.2911 | 93.3892 | 93.3892 | 32.2492 | 32.2492 |
| sample 20 | 66.8206 | 66.8206 | 92.9478 | 92.9478 | 40.5142 | 40.5142 |
| sample 21 | 67.8223 | 67.8223 | 93.267 | 93.267 | 36.6947 | 36.6947 |
| sample 22 | 67.7041 | 67.7041 | 92.967 | 92.967 | 36.3534 | 36.3534 |
| sample 23 | 65.9116 | 65.9116 | 92.7286 | 92.7286 | 38.1825 | 38.1825 |
| sample 24 | 67.0504 | 67.0504 | 92.8576 | 92.8576 | 45.8002 | 45.8002 |
| sample 25 | 67.5282 | 67.5282 | 93.3147 | 93.3147 | 34.6849 | 34.6849 |
| sample 26 | 66.8188 | 66.8188 | 93.1408 | 93.1408 | 47.3039 | 47.3039 |
| sample 27 | 68.1382 | 68.1382 | 92.0695 | 92.0695 | 39.8477 | 39.8477 |
| sample 28 | 66.3966 | 66.3966 | 92.7563 | 92.7563 | 44.9022 | 44.9022 |
| sample 29 | 66.023 | 66.023 | 93.1507 | 93.1507 | 37.5559 | 37.5559 |
| sample 30 | 67.6146 | 67.6146 | 92.9468 | 92.9468 | 48.8545 | 48.8545 |

#### The model side of the whole-filter benches

A scratch bench that runs whole::model alone, as filter_impulse and filter_thd call it, was run on both copies at ss_hot and tt with `signoff sim` of a scratch configuration. The parameter files are equal at ss_hot, and at tt they differ only in op-amp 5's slew, 3.47149e8 against 3.4715e8 V/s.

| Figure | ss_hot before | ss_hot after | tt before | tt after |
|---|---|---|---|---|
| model_f3db_hz | 9948408.5 | 9948408.5 | 9975538.1 | 9975538.1 |
| model THD of the full-scale tone | | | -91.27795 dBc | -91.27795 dBc |
| model image of the tone | | | 8.836384e-09 | 8.836384e-09 |
| network deck, CPU s | 24.6 | 8.3 | 25.3 | 7.8 |
| phases deck, CPU s | 26.8 | 11.4 | 25.0 | 10.7 |
| model impulse, CPU s | 18.4 | 18.4 | 15.5 | 19.2 |

Each whole-filter run with the model beside it saves about 32 CPU s here, about a minute at the CI machine's speed, on 5 runs of a sign-off.

#### What changed

| File | Change |
|---|---|
| benches/clock_skew.sp | measures the second period, from 25 ns, and stops at 70 ns against 130 ns |
| benches/characterise.tcl | the edges and phases decks measure the second period and stop at 55 ns against 130 ns |
| measure/network.tcl | the slew step comes at 2 ns and the run stops at 15 ns, against 20 and 60 ns, and the slew is read from 0.3 ns after the step |
| benches/opamp_loop.sp | the current-injection run moves each probe's drive by alter, with no reset |
| tests/network.test | the step rows follow the deck's step time, a test reads half the slew from half the rate, and a test reads the deck's step and stop |

The unit tests ran whole on the copy with the changes, `tclsh tests/all.tcl`, 394 passed and 0 failed. opamp_loop's suite runs the bench's own control block, the new alter lines with it.

#### CI minutes

Scaled by each bench's own ratio of CPU seconds, after against before, from the CI run of 2421213.

| Run in CI | Before | After, estimated |
|---|---|---|
| image, 30 samples | 62.2 | 24.3 |
| twin_capacitor, image again | about 62 | about 24 |
| clock_skew, 30 samples | 21.6 | 11.8 |
| opamp_loop at tt, nominal and 30 samples | 10.3 | 7.9 |
| the model side of 5 whole-filter runs | about 12 | about 6.5 |

That is about 93 CPU minutes less in a sign-off run.

#### What is left

The model's impulse, 15 to 19 CPU s a corner, is now the largest part of the whole-filter's model side, and its tone at tt takes 48 s. Its settling substeps can't be halved without moving f3db by 0.04 %. The edges deck's 55 ns at 2 ps, 11 s a sample, is now the largest part of an image sample. No whole-filter bench and no planted fault was run, and image's 30 samples were run only on the copy with the changes, so the CI minutes above are estimates.

### The CI runs

`make test` now reads every sign-off process's user and system time from /proc every half second while the runs go on (`scripts/cputime.tcl`), keys each process by its SIGNOFF_DIR or its working folder, and prints the CPU minutes of each bench at each corner at its end. A process that ends between two polls is not seen, and each process loses at most one poll at its end.

Three `.ci/run`s were made on clean clones with an empty HOME on 2026-12-25, with nothing else running on the 8 cores. Both ended with exit status 0, sawladder in SIGNOFF OPEN with exactly the six rows of `signoff/pending` failing and all three planted faults caught, and intcore in SIGNOFF PASS. Their figures are the same to the last digit in all three runs' values.csv.

| Run | Wall minutes | Unit tests | sawladder's rows | Planted faults | CPU minutes of sign-off runs | Longest process |
|---|---|---|---|---|---|---|
| f0a13d5, unit tests first | 30.8 | 2.2 minutes, ahead of sign-off | 23.4 minutes | 5.1 minutes | 169.9 | 17.3, filter_thd at ss_cold |
| 3ec10fc, unit tests beside the sign-off runs | 30.0 | beside | 24.7 minutes | 5.2 minutes | 175.0 | 18.0, filter_thd at ss_cold |
| 3aaedb5, the same benches, with a simpler poll in the CPU record and one more note | 29.9 | beside | 24.6 minutes | 5.2 minutes | 173.5 | 17.9, filter_thd at ss_cold |

The unit tests beside the sign-off runs save their 2.2 minutes ahead of it but slow the first minutes of the whole filter's runs, so the run took 0.8 minutes less. signoff starts the runs in the order of the rows, the locked file's first. filter_impulse at all four corners and filter_thd at tt start at once, but filter_thd at the other three corners belongs to the project's swing rows and waits behind image's 30 samples and the other locked rows, so it starts 5.5 to 6.8 minutes into the sign-off run and sets its end. The planted fault twin_capacitor then runs image's 30 samples again on the two cores that signoff gives it, which is most of the faults' 5.2 minutes.

The runs of 3ec10fc and 3aaedb5, at 30.0 and 29.9 minutes, are at the 30 minutes that CI aims at with no time to spare, so run_time stays in `signoff/pending`. On a machine of 2 cores the 174 CPU minutes would take about an hour and a half, inside the two hours that CI allows. What is left is image's sample, whose edge deck's 55 ns at a 2 ps step takes 11 of its 20 CPU s and runs twice, in its row and in the planted fault, and vcm's dummies and their inverters, which the common-mode driver may make unnecessary.
