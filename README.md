# sawladder

sawladder is the receive-channel filter of an automotive wired-link transceiver. It is a double-sampled, fully differential, fifth-order elliptic switched-capacitor lowpass in IHP SG13G2 at 1.2 V. Its -3 dB corner is 10 MHz, and its 40 MHz clock gives 80 MS/s because both clock phases transfer charge. It sits between the VGA and the ADC and takes its 0.30 V common mode from the ADC's reference.

```
          +---------------------------- sawladder -----------------------------+
 vinp --->| input pair --> I1 <==> I2 <==> I3 <==> I4 <==> I5 ---------------->|--> voutp
 vinn --->| (1+z^-1)        \______C13_____/ \______C35_____/                  |--> voutn
 vcm  --->| (0.30 V, decoupled)                                                |
 clk  --->| clkgen --> p1in p2in (input twins), p1 p1d p2 p2d --> s1 s2 (ADC) |--> s1, s2
 en   --->| ctrl (kit cells) --> bias_en, rst                bias --> ib1..ib5 |--> ready
 rst_n -->|                                                                    |
          +--------------------------------------------------------------------+
```

The ladder simulates a doubly terminated LC ladder by the exact bilinear rules. The synthesis script writes every capacitor, and the passive input branch of twin capacitors makes the 1+z^-1 term without a sixth op-amp. Each integrator is a two-stage op-amp with a double-sampled switched-capacitor common-mode feedback. Every switch is an NMOS with bottom-plate early-phase sampling. The input twins' top plates switch on their own input phases, p1in and p2in, which fall at clk's edges, while clkgen passes clk through a delay line to every other phase. The input is therefore sampled at the clock's edge, and the network settles on that still input for a hold of 4 to 6 ns before its early phase falls.

The datasheet, `doc/datasheet.md`, gives the IP's ports, operating range and every row at every corner with the run that made it.

## Ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 Vpp full scale |
| voutp, voutn | out | differential output to the ADC's samplers, one per side for each phase |
| s1, s2 | out | the ADC's sampling phases, buffered copies of p1d and p2d. A phase's sampler connects while its s is high and is cleared while the other's is high. |
| vcm | in | 0.30 V common-mode reference |
| clk | in | 40 MHz clock, 47 to 53 % duty, high is phase 1 |
| en | in | enables the bias and starts the sequence |
| rst_n | in | system reset, asynchronous assert and synchronous release |
| ready | out | high once the filter has left reset, 32 clocks after the synchronised en |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The sawladder figures below come from `.ci/run` on a clean clone of commit 65107b5 on 2026-12-25, which ran `signoff run signoff/sawladder.toml` on the filter with clkgen's input phases. The drawn core's figures come from `.ci/run` of 3ec10fc on 2026-12-25, since nothing in it changed. Every whole-filter bench (filter_impulse, filter_thd, filter_multitone) simulates the drawn core of I3 as Magic extracted it, with its parallel fingers merged, and the other four integrators and every other cell from their schematics with estimated wire loads and plate parasitics. Its output drives the ADC's samplers on both phases, one 1 pF per side for each phase, gated by s1 and s2. The whole-filter benches run the sequencer's synthesised gates in Icarus through ngspice's d_cosim, from reset to ready in every record, in place of its 448 kit-cell transistors, and filter_thd adds the kit cells' own power after ready, from a run of ctrl alone at tt, to its power row. ladder_settling simulates the ladder with the same drawn core, and the block benches simulate schematics only. A row that misses its limit stays in `signoff/pending` with its figure.

The Source column says what the bench simulates. "filter, I3 extracted" is the whole filter with the drawn core, "schematic" a block bench, "model" the real-number model with its parameters from block benches run at the same corner in the same command, and "extracted" the core alone.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_tt | 9.8 to 10.2 MHz | filter, I3 extracted | 9.948 |  |  |  | met |
| f3db | 9.8 to 10.2 MHz | filter, I3 extracted | 9.948 | 9.930 | 9.890 | 9.958 | met |
| atten_1p25fc | 30 dB or more | filter, I3 extracted | 48.81 | 40.87 | 44.12 | 47.02 | met |
| ripple | 0.5 dB or less | filter, I3 extracted | 0.243 | 0.279 | 0.437 | 0.234 | met |
| atten_1p3fc | 36 dB or more | filter, I3 extracted | 44.56 | 38.04 | 39.11 | 45.67 | met, gates nothing |
| thd | -55 dBc or better | filter, I3 extracted | -90.14 |  |  |  | met |
| power | 30 mW or less | filter, I3 extracted | 18.46 |  |  |  | met |
| snr | 50 dB or more | schematic | 50.65 | 49.98 | 52.40 | 51.06 | missed at ss_hot |
| loop_dm | 60 deg or more | schematic | 67.13 | 67.93 | 66.57 | 65.86 | met |
| loop_cm | 45 deg or more | schematic | 93.43 | 76.00 | 90.64 | 94.25 | met |
| startup | 5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | met |
| model_f3db | within 1 % | model and filter, I3 extracted | 0.389 | 0.185 | 0.778 | 0.314 | met |

function_tt, f3db, atten_1p25fc, ripple and atten_1p3fc come from an impulse whose input is held from 6.15 ns before its sampling edge, and filter_multitone's continuous-time multisine, read from the ADC's samplers, meets 0.5 dB of ripple at every corner too (ripple_continuous). thd, swing_thd and image_no_mismatch are read from the filter's output 0.1 ns before each early phase falls, and not from the ADC's samplers, whose samples hold more distortion and a larger image. The model's -3 dB frequency (model_f3db) comes from filter_impulse, which runs the model's impulse beside the transistors' at each corner. The project adds its own rows beside the specification's.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| swing_gain | within 0.1 dB | filter, I3 extracted | -0.0009 | -0.0032 | -0.0055 | -0.0004 | met |
| swing_thd | -50 dBc or better | filter, I3 extracted | -90.14 | -72.87 | -75.94 | -89.48 | met |
| swing_cm | within 30 mV | filter, I3 extracted | 42.79 | 64.73 | 53.09 | 38.56 | missed |
| ripple_continuous | 0.5 dB or less | filter, I3 extracted, ADC's samplers | 0.215 | 0.275 | 0.406 | 0.203 | met |
| f3db_continuous | 9.8 to 10.2 MHz (stretch) | filter, I3 extracted, ADC's samplers | 9.917 | 9.894 | 9.839 | 9.930 | met, gates nothing |
| atten_1p25fc_continuous | 30 dB or more (stretch) | filter, I3 extracted, ADC's samplers | 52.99 | 40.58 | 43.79 | 47.66 | met, gates nothing |
| stopband_floor | 30 dB or more | filter, I3 extracted | 39.48 | 36.10 | 36.77 | 39.96 | met |
| image_no_mismatch | -60 dBc or better | filter, I3 extracted | -94.05 | -63.56 | -92.21 | -102.16 | met |
| vcm_shift | within 3 mV | filter, I3 extracted | 12.43 | 27.09 | 22.00 | 5.41 | missed |
| vcm_ripple | 10 mV or less | filter, I3 extracted | 8.544 | 7.910 | 7.255 | 9.992 | met |
| coupled_settling | 0.1 % or less | ladder, I3 extracted |  | 4.184 |  |  | missed |
| clock_window | 11 ns or more | schematic | 11.34 | 11.06 | 11.06 | 11.50 | met |
| clock_hold | 4 ns or more | schematic | 4.940 | 5.836 | 6.097 | 4.247 | met |
| clock_transfer | 4.5 ns or more | schematic | 6.313 | 5.132 | 4.884 | 7.163 | met |
| clock_clear_gap | 0 ns or more | schematic | 0.044 | 0.072 | 0.094 | 0.022 | met |
| rails_start | 50 mV or less | schematic | 28.78 | 39.16 | 34.76 | 24.64 | met |
| switch_time_constant | 0.6 ns or less | schematic |  | 0.543 | 0.528 |  | met |
| bias_settle | 0.5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | met |
| model_thd | within 3 dB | model and filter, I3 extracted | -1.121 |  |  |  | met |
| image_agreement | within 3 dB | model and filter, I3 extracted | 0 |  |  |  | met |
| ctrl_failures | 0 | RTL | 0 |  |  |  | met |
| ctrl_reset | 0 | RTL | 0 |  |  |  | met |
| ctrl_setup | 0 ns or more | routed kit cells | 3.975 |  |  |  | met |
| ctrl_hold | 0 ns or more | routed kit cells | 0.122 |  |  |  | met |
| ctrl_route | 0 | routed kit cells | 0 |  |  |  | met |

filter_thd's line at 40 MHz less the tone (image_no_mismatch) holds the transistor filter's image with no mismatch, so that a response that differs between the phases shows. image_agreement reads the model's image against it, each read no lower than -80 dBc. The notes on the ADC's load, on vcm's ripple and DC shift, and on the model's corner and distortion give the runs behind these rows.

### Mismatch

Each mismatch row runs 30 samples at tt with fixed seeds and the kit's mismatch models on every transistor and capacitor of the bench. Each image sample measures every twin pair, the sampling-edge skew and both phases' windows in one deck with its draw, and characterises the five op-amps, before the model runs.

| Row | Limit | Figure over 30 samples | State |
|---|---|---|---|
| loop_dm_mismatch | 60 deg or more | 65.91 (sample 14) | met |
| loop_cm_mismatch | 45 deg or more | 92.00 (sample 6) | met |
| output_cm_mismatch | within 30 mV | 48.91 (sample 7) | missed |
| clock_skew, sigma, between p1in's and p2in's falls | 10 ps or less | 4.143 ps | met |
| clock_skew_mean | within 10 ps | -0.214 ps | met |
| twin_*, 22 twin pairs of the input branch and I1 to I5, sigma | 0.11 % or less each | 0.097 % at worst (twin_in_n) | met |
| image, at 40 MHz less fin, 3 sigma, model | 0.003162 or less (-50 dBc) | 0.0001954 (-74.2 dBc) | met |
| image_worst, worst sample (stretch) | 0.003162 or less | 0.0001640 (-75.7 dBc, sample 19) | met, gates nothing |

### The drawn core alone

`signoff run signoff/intcore.toml` ends in SIGNOFF PASS. DRC shows no error, LVS matches the drawn core against the schematic that instantiates the opamp and cmfb cells, and the planted fault (one unit of the array on the wrong net) is caught by LVS. The rows below are from the extracted core at every corner.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| core_loop | 60 deg or more | extracted | 65.06 | 65.97 | 64.59 | 63.78 | met |
| core_loop_cm1 | 45 deg or more | extracted | 92.84 | 70.45 | 89.45 | 94.24 | met |
| core_loop_cm2 | 45 deg or more | extracted | 117.4 | 86.50 | 110.1 | 120.5 | met |
| core_loop_reset | 60 deg or more | extracted | 65.00 | 65.93 | 64.52 | 63.71 | met |

The core is 657 um by 176 um, 0.115 mm2.

## The drawn core

I3's op-amp, its cmfb and its integrating array are drawn as one cell, `intcore`, by the Magic script `layout/intcore.tcl`. `make layout` writes its GDS and Magic views under `build/` and draws the picture below again. The array's 28 plates sit in a common-centroid pattern inside a ring of dummies, and the input pair is interdigitated. The core's guide is `doc/intcore.md`.

![intcore layout, drawn by layout/picture.py from the GDS that make layout writes](layout/intcore.png)

## The model

`model/sawladder.sv` is the filter in real numbers, run by Icarus. Each half period every integrator solves its charge equation with the twins of that phase, each twin reaching its summing node through its branch's switch resistance, and the five op-amps settle together through the bridging capacitors within that phase's own window. At the start of each window a cleared ADC sampler shares its charge with the output. The input branch's twins leave I1's summing node a hold before the window's end, at their input phase's fall, and the rest of the network settles on their frozen charge, as on transistors. In the impulse, each input sample reaches the input branch as long before that freeze as filter_impulse's input edge comes before its sampling edge (6.15 ns). Each op-amp has its gain, two poles, slew rate and static transfer. Its parameters come from a file that the bench writes in the same command, from the op-amps characterised in their networks at the bench's corner (`measure/network.tcl`), both phases' windows and holds from clkgen, one switch's resistance and the fixture's sampler, and, for the image, from every twin pair, the sampling-edge skew and the windows with the sample's mismatch. filter_impulse runs the model's impulse beside the transistors' at every corner, and filter_thd runs its full-scale tone at tt. The model reads the output at the end of each window and leaves out its movement as the delayed phase opens, so its image is not the one that the ADC's samples carry. `make sweep` runs the model at every corner with a 6144-sample tone and writes `doc/sweep.md`. The note on the model's distortion says where it and the transistors still part.

## Crossings

`make crossings` runs each block's shortest bench at the crossings that the specification's ranges allow beyond the four CI corners. These are ff transistors at 125 C and 1.08 V, ss transistors with bcs passives, ff transistors with wcs passives, and the clock at 47 % and 53 % duty. It stays outside CI and writes `doc/crossings.md`, which gives each figure with the command that made it. On commit 8a4dd20, clkgen_edges with the filter's switch load holds its rows at all five crossings, and ladder_settling misses coupled_settling at all three corner crossings. filter_impulse meets its response rows at ff_hot_low, ff_wcs and both duty crossings, and misses f3db, atten_1p25fc, ripple, stopband_floor, model_f3db and vcm_ripple at ss_bcs, where the network's common mode rings through vcm. The misses stand in `signoff/pending` under crossings_filter and crossings_ladder, with filter_thd's misses at ss_bcs and the duty crossings it was not run at. `make crossings` was not run again after the whole-filter benches took the co-simulated sequencer and filter_thd's one run of both tones, nor after clkgen took its input phases and delay line, so these figures are from the benches before them. clkgen_edges alone was run at the five crossings on the new clkgen with `signoff sim` on scratch corner files, and it holds clock_window, clock_clear_gap, clock_hold and clock_transfer at each of them (the note on the continuous-time ripple gives the figures).

## Run time

The figures in this section come from before clkgen's input phases and before filter_multitone. The input phases switch the input twins at the clock's edge and the network a hold later, so the solver resolves two switching instants a half period where it had one. filter_impulse's deck at tt, stopped at 1.2 us and run with `rusage all` beside other simulations, took 356 CPU s, 111423 Newton iterations and 22411 accepted time points with them against 253 CPU s, 80016 and 18082 without, about 40 % more. filter_multitone adds four whole-filter runs of 4.0 us. The `.ci/run` of 65107b5 on 2026-12-25 took 66.5 minutes on 8 cores and 431.4 CPU minutes of sign-off runs, with filter_thd at 30.4 to 36.8 CPU minutes a corner, filter_multitone at 25.3 to 28.3, filter_impulse at 21.8 to 24.1, clock_skew at 18.2 and image at 21.5, so run_time stays on `signoff/pending`.

The table gives each bench's CPU minutes at each corner in the `.ci/run` of 3ec10fc on 2026-12-25. `make test` reads every sign-off process's CPU time from /proc while the runs go on (`scripts/cputime.tcl`) and prints the table at its end with `tclsh scripts/runtimes.tcl --cpu build/cputime.txt build/signoff/sawladder/spec tt ss_hot ss_cold ff_cold`. A process that ends between two polls, half a second apart, is not seen, so ctrl_bench's short Icarus runs have no figure. clock_skew, twin_ratio, image and opamp_loop at tt add up their 30 samples. filter_impulse and filter_thd include the model's characterisation and run beside the transistor run, and filter_thd at tt the kit cells' power deck too.

The whole `.ci/run` took 30.0 minutes on 8 cores, and the sign-off runs took 175.0 CPU minutes in all, the three planted faults among them. The longest single simulation, filter_thd's transistor run at ss_cold, took 18.0 CPU minutes. That is inside the 45 minutes, the 300 CPU minutes and the 25 minutes a run that CI allows. It is at the 30 minutes that CI aims at with no time to spare, so run_time stays on `signoff/pending`. The CI run of 96fe1ac took 84 minutes. Three changes brought it down, each held to the figures of the run before it at one corner.

| Change | What it saves |
|---|---|
| The whole-filter benches run the sequencer's synthesised gates in Icarus through d_cosim in place of its 448 kit-cell transistors | 43 % of filter_impulse at tt, 46 % of filter_thd's transistor run |
| filter_thd runs its small tone after the full-scale record in the same transient, so the 0.9 us start-up runs once | 24 % of filter_thd's time points |
| image and clock_skew read the clock's edges in the second period, the op-amp networks step their slew at 2 ns, and opamp_loop moves its current drive by alter | 61 % of an image sample, 45 % of a clock_skew sample, 24 % of an opamp_loop sample |

The note on CI's run time gives every trial with its run, kept or not. The planted faults took 5.2 minutes of the run's end, most of it twin_capacitor's rerun of image's 30 samples on the two cores that signoff gives it. The unit tests ran beside the sign-off runs.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bias_startup | 0.1 | 0.1 | 0.1 | 0.1 |
| clkgen_edges | 0.5 | 0.5 | 0.5 | 0.5 |
| clock_skew | 7.2 |  |  |  |
| ctrl_bench |  |  |  |  |
| ctrl_flow | 0.3 |  |  |  |
| filter_impulse | 13.3 | 12.8 | 14.2 | 14.0 |
| filter_noise | 0.1 | 0.0 | 0.0 | 0.1 |
| filter_thd | 21.4 | 16.3 | 18.0 | 17.4 |
| image | 11.1 |  |  |  |
| ladder_settling |  | 3.3 |  |  |
| opamp_loop | 6.6 | 0.2 | 0.2 | 0.2 |
| opamp_rails | 0.8 | 0.7 | 0.7 | 0.8 |
| switch_time |  | 0.0 | 0.0 |  |
| twin_ratio | 0.0 |  |  |  |

intcore's core_loop took 0.6, 0.1, 0.3 and 0.3 CPU minutes at the four corners.

## Files

| Path | What it holds |
|---|---|
| `xschem/` | the cells: opamp, cmfb, nsw, clkgen, bias and the drawn core intcore |
| `spice/` | the ladder, the top cell and the capacitor file that `synthesis/ladder.tcl` writes |
| `layout/` | the Magic script that draws intcore, its device helpers, the GDS fix-up and the picture |
| `rtl/`, `synth/` | the sequencer and its Yosys script to kit cells |
| `flow/` | the sequencer's place and route through the kit's stock OpenROAD flow |
| `model/` | the filter's real-number SystemVerilog model, its parameter file and its runner |
| `sweep/` | the configuration that `make sweep` runs the model's corner sweep with |
| `benches/` | the benches that `signoff` runs, the bias feed that the block benches share, the sequencer's co-simulated view and its power deck, and the characterisation and whole-filter procedures that the model benches share |
| `measure/` | the response, distortion and noise measurements the benches use |
| `crossings/` | the crossings script that `make crossings` runs, its library, the phase-end record reader for the duty crossings and the findings its page includes |
| `scripts/` | the tables of results, run times and CPU minutes in this page, the CPU record that `make test` keeps, and the sweep's page |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `tests/` | the tcltest suites, their cases and the planted faults |
| `doc/` | the guides to the op-amp and the drawn core, the design review, the crossings and the notes on each design failure |

## Building and testing

You need the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with its Icarus link (ivlng), Yosys, Magic, Icarus Verilog, OpenROAD with its flow scripts in `FLOW_HOME`, tclsh with tcllib, a Python with the KLayout module in `PYTHON_EXE`, and `signoff`, the project's sign-off command. `signoff` is a tool this project needs, and it is not part of the repository.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, synthesises ctrl into `build/netlist/` and draws intcore |
| `make synthesis` | writes the capacitor file and the noise gains again |
| `make layout` | draws intcore into `build/layout/` and its picture |
| `make sim` | runs the whole filter at typical and prints its response rows |
| `make crossings` | runs the crossings outside CI and writes `doc/crossings.md` |
| `make sweep` | runs the model at every corner with a long full-scale tone outside CI and writes `doc/sweep.md` |
| `make flow` | places and routes the sequencer at the slow and fast corners |
| `make test` | runs the tcltest suites, then `signoff run` on both configurations in `signoff/` side by side, and prints each bench's CPU minutes at each corner |
| `bash .ci/run` | installs the Debian packages, builds from source and runs `make test` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. While you design, run one bench at one corner with `signoff sim signoff/sawladder.toml BENCH --corner tt`.
