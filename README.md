# sawladder

sawladder is the receive-channel filter of an automotive wired-link transceiver. It is a double-sampled, fully differential, fifth-order elliptic switched-capacitor lowpass in IHP SG13G2 at 1.2 V. Its -3 dB corner is 10 MHz, and its 40 MHz clock gives 80 MS/s because both clock phases transfer charge. It sits between the VGA and the ADC and takes its 0.30 V common mode from the ADC's reference.

```
          +---------------------------- sawladder -----------------------------+
 vinp --->| input pair --> I1 <==> I2 <==> I3 <==> I4 <==> I5 ---------------->|--> voutp
 vinn --->| (1+z^-1)        \______C13_____/ \______C35_____/                  |--> voutn
 vcm  --->| (0.30 V, decoupled)                                                |
 clk  --->| clkgen --> p1 p1d p2 p2d (every switch) --> s1 s2 (ADC sampling)   |--> s1, s2
 en   --->| ctrl (kit cells) --> bias_en, rst                bias --> ib1..ib5 |--> ready
 rst_n -->|                                                                    |
          +--------------------------------------------------------------------+
```

The ladder simulates a doubly terminated LC ladder by the exact bilinear rules. The synthesis script writes every capacitor, and the passive input branch of twin capacitors makes the 1+z^-1 term without a sixth op-amp. Each integrator is a two-stage op-amp with a double-sampled switched-capacitor common-mode feedback. Every switch is an NMOS with bottom-plate early-phase sampling.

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

Every figure below comes from one `signoff run signoff/sawladder.toml` of 2026-12-23, and the core's own rows from `signoff run signoff/intcore.toml` of the same day. Every whole-filter bench (filter_impulse, filter_thd, ladder_settling) simulates the drawn core of I3 as Magic extracted it, with its wiring capacitance, and the other four integrators and every other cell from their schematics with estimated wire loads and plate parasitics. The block benches (opamp_loop, opamp_rails, bias_startup, clkgen_edges, switch_time, filter_noise, twin_ratio, clock_skew) simulate schematics only. A row that misses its limit stays in `signoff/pending` with its figure. That run ended in SIGNOFF FAIL, because the pending list it read still held rows of an earlier state of the design, and its planted fault could not start for the same reason. The rows below are as it judged them, and `signoff/pending` now lists every row that failed in it.

Five changes came after that run, and `.ci/run` on a clean clone of commit dd3fe08 on 2026-12-23 ran both configurations again with them. It ended in SIGNOFF OPEN for sawladder, with exactly the rows of `signoff/pending` failing, and SIGNOFF PASS for intcore. The rows that moved by more than 0.01 in their unit now give its figures, and the other rows moved by 0.01 or less. The whole-filter benches now simulate the core's own extracted netlist, `layout/extract.tcl`, with its parallel fingers merged and the same capacitance. filter_thd steps at up to 200 ps and reads its small tone over one period. clkgen_edges loads each phase with the filter's switch gates and 1 pF of wire in place of a 3 pF MIM. opamp_loop and core_loop wrap each loop's phase into one turn, which puts the worst differential margin of the 30 opamp_loop samples at 64.3 deg in place of 65.99 deg. The notes on merged fingers, on CI's run time, on the clock's switch load and on the mismatch samples' operating point give each change's figures on its own bench.

The Source column says what the bench simulates: "filter, I3 extracted" for the whole filter with the drawn core, "schematic" for a block bench, "extracted" for the core alone.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_tt, -3 dB frequency at tt | 9.8 to 10.2 MHz | filter, I3 extracted | 9.818 |  |  |  | met |
| f3db, -3 dB frequency | 9.8 to 10.2 MHz | filter, I3 extracted | 9.818 | 9.869 | 9.802 | 9.817 | met |
| atten_1p25fc | 30 dB or more | filter, I3 extracted | 50.11 | 36.07 | 35.99 | 51.98 | met |
| ripple to 0.9 fc | 0.5 dB or less | filter, I3 extracted | 0.474 | 0.284 | 0.508 | 0.568 | missed at ss_cold and ff_cold |
| atten_1p3fc (stretch) | 36 dB or more | filter, I3 extracted | 38.79 | 33.11 | 32.82 | 43.97 | missed at ss_hot and ss_cold, gates nothing |
| thd at 0.6 Vpp and fc/3 | -55 dBc or better | filter, I3 extracted | -58.50 |  |  |  | met |
| power with a full-scale tone | 30 mW or less | filter, I3 extracted | 17.98 |  |  |  | met |
| snr, estimate from .noise and kT/C | 50 dB or more | schematic | 50.66 | 50.10 | 52.01 | 51.05 | met |
| loop_dm, worst integrator | 60 deg or more | schematic | 67.05 | 67.07 | 69.72 | 65.88 | met |
| loop_cm, worst integrator | 45 deg or more | schematic | 93.60 | 84.43 | 81.14 | 94.23 | met |
| startup, bias to 1 % | 5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | met |

The project adds its own rows beside the specification's.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| swing_gain, 0.6 Vpp tone against 0.06 Vpp | within 0.1 dB | filter, I3 extracted | -0.017 | -0.034 | -0.073 | -0.007 | met |
| swing_thd, 0.6 Vpp tone at fc/3 | -50 dBc or better | filter, I3 extracted | -58.50 | -51.50 | -45.88 | -67.26 | missed at ss_cold |
| swing_cm, output common mode with the tone | within 30 mV of vcm | filter, I3 extracted | 22.5 | 30.8 | 26.6 | 23.5 | missed at ss_hot |
| stopband_floor, least attenuation from 1.25 fc to 40 MHz | 30 dB or more | filter, I3 extracted | 36.28 | 31.92 | 31.73 | 39.53 | met |
| coupled_settling, I4 at 11 ns into a held phase | 0.1 % or less | filter, I3 extracted |  | 6.51 |  |  | missed |
| clock_window, settling window at 47 % duty | 11 ns or more | schematic | 11.34 | 11.11 | 11.13 | 11.47 | met |
| clock_clear_gap, delayed phase clear of the other early phase | 0 ns or more | schematic | 0.052 | 0.085 | 0.105 | 0.029 | met |
| rails_start, output common mode after either rail | 50 mV or less from vcm | schematic | 28.8 | 36.0 | 41.0 | 23.4 | met |
| switch_time_constant, largest branch | 0.6 ns or less | schematic |  | 0.543 | 0.528 |  | met |
| bias_settle, bias within 1 % of a started copy | 0.5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | met |

The model, the image and the sequencer's rows are new since then. `.ci/run` on a clean clone of commit 33c72e8 on 2026-12-23 ran both configurations with them, and every figure in this section comes from that run. It ended in SIGNOFF OPEN for sawladder, with exactly the rows of `signoff/pending` failing, and SIGNOFF PASS for intcore. Every row that both CI runs judged gave the same figure in both, and its three planted faults were each caught.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| image at 40 MHz - fin, 0.6 Vpp at fc/3, 3 sigma of 30 samples | 0.003162 or less (-50 dBc) | model, twins and skew from transistors | 0.000195 (-74.2 dBc) |  |  |  | met |
| image_worst, worst of the 30 samples (stretch) | 0.003162 or less | model, twins and skew from transistors | 0.000163 (-75.7 dBc, sample 19) |  |  |  | met, gates nothing |
| model_f3db, model against transistors, % | within 1 % | model and filter, I3 extracted | +1.78 | +0.14 | +1.97 | +1.75 | missed at tt, ss_cold and ff_cold |
| model_thd, model's THD against the transistors' at tt, dB | within 3 dB | model and filter, I3 extracted | -32.74 |  |  |  | missed |
| ctrl_failures, self-checking bench | 0 | RTL |  0 |  |  |  | met |
| ctrl_reset, outputs unknown after reset | 0 | RTL | 0 |  |  |  | met |
| ctrl_setup, worst setup slack, slow and fast with 5 % derate | 0 ns or more | routed kit cells | 3.975 |  |  |  | met |
| ctrl_hold, worst hold slack | 0 ns or more | routed kit cells | 0.122 |  |  |  | met |
| ctrl_route, routing violations | 0 | routed kit cells | 0 |  |  |  | met |

The model reads 9.992 MHz at tt against the transistors' 9.818 MHz in the same command, and -91.2 dBc of THD against their -58.5 dBc. The notes on the model's corner and on its distortion say what the model leaves out. filter_thd's records also hold a linear image of -53 dBc with no mismatch, which the model does not hold. The note on the image with no mismatch gives its figures, and `signoff/pending` lists it.

### Mismatch

Each mismatch row runs 30 samples at tt with fixed seeds, the kit's mismatch models on every transistor and capacitor of the bench.

| Row | Limit | Figure over 30 samples | State |
|---|---|---|---|
| loop_dm_mismatch, worst integrator | 60 deg or more | 64.33 deg (sample 26) | met |
| loop_cm_mismatch, worst integrator | 45 deg or more | 92.80 deg (sample 23) | met |
| output_cm_mismatch, furthest integrator | within 30 mV of vcm | 51.1 mV (sample 24) | missed |
| clock_skew, p1 against p2 sampling edge, sigma | 10 ps or less | 5.92 ps, mean -35.0 ps | met |
| twin_*, 22 twin pairs of the input branch and I1 to I5, sigma | 0.11 % or less each | 0.097 % at worst (input branch, n side) | met |

### The drawn core alone

`signoff run signoff/intcore.toml` ends in SIGNOFF PASS. DRC shows no error, LVS matches the drawn core against the schematic that instantiates the opamp and cmfb cells, and the planted fault (one unit of the array on the wrong net) is caught by LVS. The rows below are from the extracted core at every corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| core_loop, differential margin in transfer | 60 deg or more | 64.95 | 65.15 | 67.57 | 63.80 | met |
| core_loop_cm1, first-stage common-mode margin | 45 deg or more | 93.02 | 80.79 | 77.96 | 94.22 | met |
| core_loop_cm2, output common-mode margin | 45 deg or more | 117.53 | 98.55 | 96.44 | 120.53 | met |
| core_loop_reset, differential margin with the reset switch | 60 deg or more | 64.90 | 65.12 | 67.52 | 63.73 | met |

The core is 657 um by 176 um, 0.115 mm2.

## The drawn core

I3's op-amp, its cmfb and its integrating array are drawn as one cell, `intcore`, by the Magic script `layout/intcore.tcl`. `make layout` writes its GDS and Magic views under `build/` and draws the picture below again. The array's 28 plates sit in a common-centroid pattern inside a ring of dummies, and the input pair is interdigitated. The core's guide is `doc/intcore.md`.

![intcore layout, drawn by layout/picture.py from the GDS that make layout writes](layout/intcore.png)

## The model

`model/sawladder.sv` is the filter in real numbers, run by Icarus. Each half period every integrator solves its charge equation with the twins of that phase, the five op-amps settle together through the bridging capacitors within the 11 ns window, and each op-amp has its gain, two poles, slew rate and static transfer. Its parameters come from a file that the bench writes in the same command, from the op-amps characterised in their networks at the bench's corner (`measure/network.tcl`) and, for the image, from every twin pair and the sampling-edge skew with the sample's mismatch. `make sweep` runs the model at every corner with a 6144-sample tone and writes `doc/sweep.md`. The notes on the model's corner and on its distortion say where it and the transistors still part.

## Crossings

`make crossings` runs each block's shortest bench at the crossings that the specification's ranges allow beyond the four CI corners. These are ff transistors at 125 C and 1.08 V, ss transistors with bcs passives, ff transistors with wcs passives, and the clock at 47 % and 53 % duty. It stays outside CI and writes `doc/crossings.md`, which gives each figure with the command that made it. Every block bench passed its rows at every crossing except ladder_settling, which misses coupled_settling at all three corner crossings. The whole filter was not run at its five crossings. Both stand in `signoff/pending`.

## Run time

The table gives each bench's wall minutes for each run in `.ci/run` on a clean clone of commit 33c72e8 on 2026-12-23, from `tclsh scripts/runtimes.tcl build/signoff/sawladder/spec tt ss_hot ss_cold ff_cold`. Every run is one ngspice process on one core, and the 8 cores were kept busy for most of the run, so a run's wall minutes are close to its CPU minutes. opamp_loop at tt, clock_skew, twin_ratio and image add up their 30 mismatch samples, and a blank is a corner the bench does not run at.

The whole `.ci/run` took 73.8 minutes on 8 cores, of which the specification's rows took 60.3 minutes and the three planted faults 12.2. That is inside the two hours that CI allows and well over the 30 minutes that it aims at. The same benches ran about half as long as in the CI run of dd3fe08, which took 80.6 minutes with fewer benches, so the machine's speed varies between runs. filter_thd is the longest single run. The note on CI's run time gives the fixes so far, and `signoff/pending` lists the rest under run_time.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| filter_thd | 35.2 | 33.3 | 37.4 | 34.4 |
| model_match | 22.1 | 22.3 | 24.1 | 21.5 |
| filter_impulse | 19.9 | 19.7 | 23.3 | 21.4 |
| image | 22.4 |  |  |  |
| clock_skew | 9.6 |  |  |  |
| opamp_loop | 4.6 | 0.2 | 0.7 | 0.1 |
| ladder_settling |  | 2.8 |  |  |
| ctrl_flow | 1.3 |  |  |  |
| opamp_rails | 0.7 | 0.7 | 0.6 | 0.7 |
| clkgen_edges | 0.4 | 0.4 | 0.4 | 0.4 |
| bias_startup | 0.2 | 0.2 | 0.2 | 0.2 |
| twin_ratio | 0.1 |  |  |  |
| filter_noise | under 0.1 | 0.1 | 0.1 | under 0.1 |
| ctrl_bench | under 0.1 |  |  |  |
| switch_time |  | under 0.1 | under 0.1 |  |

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
| `benches/` | the benches that `signoff` runs |
| `measure/` | the response, distortion and noise measurements the benches use |
| `crossings/` | the crossings script that `make crossings` runs |
| `scripts/` | the tables of results and run times in this page, and the sweep's page |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `tests/` | the tcltest suites, their cases and the planted faults |
| `doc/` | the guides to the op-amp and the drawn core, the design review, the crossings and the notes on each design failure |

## Building and testing

You need the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with its flow scripts in `FLOW_HOME`, tclsh with tcllib, a Python with the KLayout module in `PYTHON_EXE`, and `signoff`, the project's sign-off command. `signoff` is a tool this project needs, and it is not part of the repository.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, synthesises ctrl into `build/netlist/` and draws intcore |
| `make synthesis` | writes the capacitor file and the noise gains again |
| `make layout` | draws intcore into `build/layout/` and its picture |
| `make sim` | runs the whole filter at typical and prints its response rows |
| `make crossings` | runs the crossings outside CI and writes `doc/crossings.md` |
| `make sweep` | runs the model at every corner with a long full-scale tone outside CI and writes `doc/sweep.md` |
| `make flow` | places and routes the sequencer at the slow and fast corners |
| `make test` | runs the tcltest suites, then `signoff run` on both configurations in `signoff/` side by side |
| `bash .ci/run` | installs the Debian packages, builds from source and runs `make test` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. While you design, run one bench at one corner with `signoff sim signoff/sawladder.toml BENCH --corner tt`.
