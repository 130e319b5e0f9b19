# sawladder datasheet

sawladder is the receive-channel filter of an automotive wired-link transceiver. It sits between the VGA and the ADC and takes away everything above the 10 MHz channel before the ADC samples it. It is a fully differential, fifth-order elliptic switched-capacitor lowpass in IHP SG13G2, built from sg13_lv devices and cap_cmim capacitors and run from 1.2 V. The ladder simulates a doubly terminated LC ladder by the exact bilinear rules with five integrators, each a two-stage op-amp with its own switched-capacitor common-mode feedback. Every switch is an NMOS with bottom-plate early-phase sampling.

The filter samples its input at the edges of clk. The input twins' top plates switch on their own input phases, which fall at clk's edges, and every other phase comes from clk through a delay line, so the network settles on a still input for a hold of 4 to 6 ns before its early phase falls. A continuous-time input then sees the passband that a held one sees.

The filter is double-sampled. Each integrator has two sets of capacitors that take turns, so both phases of the 40 MHz clock transfer charge and the filter runs at 80 MS/s. Each op-amp has a whole 12.5 ns phase to settle, where a single-sampled filter at the same rate would give it half that. The cost is an image. When the two capacitors of a twin pair differ, or the two phases sample at unequal spacing, the gain alternates from one half period to the next. That modulates the signal by half the output rate, and a tone at fin leaves a small copy at 40 MHz minus fin (36.67 MHz for a 3.333 MHz tone). The specification holds this image to -50 dBc at 3 sigma, untrimmed, and the real-number model predicts it from the twin ratios and clock skew that short transistor benches measure.

## Ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | differential input at 0.30 V common mode, 0.6 Vpp differential full scale |
| voutp, voutn | out | differential output around vcm, drives the ADC's samplers (two 1 pF per side in every bench, one for each phase) |
| s1, s2 | out | the ADC's sampling phases, buffered copies of the filter's delayed phases p1d and p2d |
| vcm | in | 0.30 V common-mode reference from the ADC, decoupled on chip by about 19 pF of MIM and about 200 pF of NMOS gate |
| clk | in | 40 MHz clock, 47 to 53 % duty, high is phase 1 |
| en | in | enables the bias and starts the start-up sequence, low clears it at once |
| rst_n | in | system reset, asserted asynchronously and released on a clock edge |
| ready | out | high once the integrators have left reset |
| vdd, vss | supply | 1.08 to 1.32 V |

The benches drive the inputs through 200 ohm per side, the clock with 0.2 ns edges and vcm through 1 kohm, so you should expect the figures below from a source of that kind.

The filter's output is valid on both phases, so the ADC must sample it on both, with one sampler per side for each phase. Connect each phase's sampler to the output while its s is high and clear it while the other phase's s is high. It then connects at the start of a transfer, when the filter's delayed phase rises, and opens as s falls, just after the delayed phase's switches have opened. The output moves as those switches open, so the sampler holds a value a few percent away from the one at the end of the early phase, with more distortion than the output showed there. A sampler gated by clk itself connects about 0.3 ns before the filter's phase ends and kicks the output that the other phase's branches are sampling, which raises the DC gain by 5 %, lowers the corner by 2 % and puts a -53 dBc image on the output.

| ADC timing | Value at tt |
|---|---|
| Sampler connected | while s1 (phase 1) or s2 (phase 2) is high, about 12 ns a phase |
| Sampler cleared to the reference | while the other phase's s is high |
| Load the benches place | 1 pF cap_cmim per side for each phase, one nsw to connect it and one to clear it |

The sequencer ctrl is synthesised to kit cells and sits inside the filter. Its outputs stay on chip. The whole-filter benches run its synthesised gates in Icarus through ngspice's d_cosim, and the power row adds the kit cells' own power after ready, 7.2 uW at tt, from a run of ctrl alone.

| Sequencer port | Direction | Use |
|---|---|---|
| clk | in | the filter's clock |
| en | in | clears the en synchroniser, the count and ready while low |
| rst_n | in | clears every flop while low, released through two flops |
| bias_en | out | en after two flops, starts the constant-gm bias |
| rst | out | closes a weak switch (50 kohm or more) across each integrating array while high |
| ready | out | the inverse of rst, brought out as the filter's ready |

## Operating range

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock | 40 MHz, 47 to 53 % duty |
| Common-mode reference vcm | 0.30 V |
| Input | 0.6 Vpp differential full scale |

The filter is signed off at four corners.

| Corner | Process | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical | typical |
| ss_hot | slow | 1.08 V | 125 C | worst case | worst case |
| ss_cold | slow | 1.08 V | -40 C | worst case | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case | best case |

## What the 1.2 V supply sets

Headroom is tightest at ss_cold and 1.08 V, and four choices follow from it.

The common mode is 0.30 V, which you supply from the ADC's reference. Every switch is an NMOS driven to vdd, and a low common mode keeps its gate drive large. A switch passing 0.45 V still has 0.63 V of gate drive at 1.08 V, so its length is chosen where the slow, cold, body-biased threshold stays under about 0.45 V.

The op-amp's input pair is PMOS, because its gates sit at 0.30 V. An NMOS pair would need 0.40 to 0.53 V of gate-source voltage at ss_cold, which puts its sources below ground. At 2.5 uA/um a PMOS needs 0.57 to 0.65 V of source-gate voltage at ss_cold, so the pair is made wide and run below that density, in weak to moderate inversion. Its source-gate voltage then stays near 0.55 V and its tail keeps about 0.25 V.

The op-amp has a second stage. The first stage's output must stay below about 0.58 V to keep its PMOS cascodes saturated, which leaves it no room to swing. A Miller-compensated NMOS common-source stage gives the output swing, with a gate-source voltage under 0.58 V at ss_cold and its drain saturated down to 0.15 V at ss_hot.

Full scale is 0.6 Vpp differential. Each output swings 0.15 to 0.45 V around 0.30 V, which keeps the second stage linear and keeps every NMOS switch conducting at 1.08 V when cold and slow.

## Start-up

1. Hold rst_n low until vdd is within range.
2. Release rst_n. The release reaches the sequencer's flops two clock edges later.
3. Raise en. Two flops synchronise it to bias_en, which starts the bias.
4. The sequencer holds rst for 32 clock periods (0.8 us) after bias_en rises, so the bias settles while each integrating array is held by its weak reset switch.
5. rst falls and ready rises. The output is valid from then on.

The bias settles within 1 % in 0.028 to 0.064 us of en over the four corners, well inside the 32 clock periods. In the whole-filter benches rst_n rises at 20 ns, en at 30 ns, and ready near 0.9 us. Pulling en low clears bias_en and ready and closes the reset switches at once, even while clk is stopped. Pulling rst_n low does the same for every flop.

## Results

Each filter figure comes from `.ci/run` on a clean clone of commit 65107b5 on 2026-12-25, which ran `signoff run signoff/sawladder.toml` on the filter with clkgen's input phases (the run named CI below). The drawn core's rows come from `.ci/run` of 3ec10fc on 2026-12-25. The whole-filter benches load the output with the ADC's samplers on both phases, as the ADC timing above describes.

The Source column says what was simulated. "filter, I3 extracted" is the whole filter with the drawn core of I3 as Magic extracted it, and every other cell as its schematic with estimated wire loads and plate parasitics. "schematic" is a block bench on schematics alone, "extracted" is the drawn core alone, and "model" is the real-number SystemVerilog model with parameters from block benches at the same corner. A blank figure is a corner the row does not run at.

### The specification's rows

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

function_tt, f3db, atten_1p25fc, ripple and atten_1p3fc come from an impulse whose input is held from 6.15 ns before its sampling edge. filter_multitone's continuous-time multisine, read from the ADC's samplers, meets 0.5 dB of ripple at every corner too (ripple_continuous below). thd is read from the filter's output 0.1 ns before each early phase falls, and not from the ADC's samplers, whose samples hold more distortion and a larger image.

ngspice has no periodic noise analysis, so snr is an estimate. It adds the .noise of each op-amp in its transfer-phase network to the kT/C noise of every switched capacitor, through the synthesis script's noise gains. Each op-amp there takes ib from the filter's bias cell at the corner, so at ss_hot it runs at 22.9 uA.

### The project's rows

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

swing_thd and image_no_mismatch are read from the filter's output 0.1 ns before each early phase falls, as thd is, and not from the ADC's samplers, whose samples hold more distortion and a larger image.

### Mismatch

These rows run 30 samples at tt with fixed seeds and the kit's mismatch models on every transistor and capacitor of the bench.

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

The model reads the output at the end of each window and leaves out its movement as the delayed phase opens, so its image is not the one that the ADC's samples carry.

### Drawn core

I3's op-amp, its cmfb and its integrating array are drawn as one cell. DRC shows no error, LVS matches it against its schematic, and the rows below come from its extracted netlist alone.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|---|
| core_loop | 60 deg or more | extracted | 65.06 | 65.97 | 64.59 | 63.78 | met |
| core_loop_cm1 | 45 deg or more | extracted | 92.84 | 70.45 | 89.45 | 94.24 | met |
| core_loop_cm2 | 45 deg or more | extracted | 117.4 | 86.50 | 110.1 | 120.5 | met |
| core_loop_reset | 60 deg or more | extracted | 65.00 | 65.93 | 64.52 | 63.71 | met |

### Unmet rows

The pending list that CI prints keeps every binding row that misses, with its figure, and the stretch row at 1.3 fc is printed and gates nothing.

- swing_cm and vcm_shift miss at every corner. The op-amps hold their outputs about 25 to 30 mV above vcm, and the switched branches then carry charge into the reference, which lifts vcm by 4 to 27 mV. Both wait for the op-amp's output common mode to be brought to vcm.
- output_cm_mismatch is 48.9 mV in its worst sample against 30 mV, for the same offset and because copies made with m share one mismatch draw.
- coupled_settling misses at ss_hot, 4.18 % against 0.1 %. The loops cross near 68 MHz there, not at the 190 MHz that the settling budget needs.
- snr misses at ss_hot, 49.98 dB against 50 dB, with the op-amps on 22.9 uA from the bias cell.

atten_1p3fc, the stretch row, meets 36 dB at every corner. vcm's ripple meets its 10 mV at every corner, with 0.008 mV to spare at ff_cold. Beyond the four corners, `make crossings` of 8a4dd20 found the whole filter's response rows missed at ss_bcs, where the network's common mode rings through vcm, and ladder_settling missing coupled_settling at every corner crossing. The README's Crossings section gives the runs.

## Plots

`tclsh doc/plots.tcl` drew both plots from the CI run's build/signoff/sawladder/spec, as `make plots` does. The response at each corner comes from filter_impulse on transistors (filter, I3 extracted), and the model's beside it from the model's impulse that filter_impulse ran at the same corner.

The magnitude response is on the left at passband scale and on the right over the whole band to 40 MHz. The dashed line is the model's response at the same corner. Both come from 192 samples of the impulse response, cut as for the f3db row, by DFT against the DC gain. The transistors' stopband notches lie below the model's and fill in at the slow corners, where the op-amps are slowest. The note on the ADC's load gives their frequencies.

![Magnitude response against DC](response.png)

The spectrum is that of the 0.6 Vpp differential tone at fc/3 (3.333 MHz) at tt, 96 coherent samples, in dBc against the tone. The samples are the filter's output 0.1 ns before each early phase falls, not the ADC's samplers, whose samples hold more distortion and a larger image. The THD is -90.1 dBc. The line at 36.67 MHz, 40 MHz less the tone, reads -94.0 dBc with no mismatch. The ADC's sampler on one phase had put -53 dBc there before it was moved to both phases.

![Output spectrum of the full-scale tone at tt](spectrum.png)
