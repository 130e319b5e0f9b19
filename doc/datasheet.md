# sawladder datasheet

sawladder is the receive-channel filter of an automotive wired-link transceiver. It sits between the VGA and the ADC and takes away everything above the 10 MHz channel before the ADC samples it. It is a fully differential, fifth-order elliptic switched-capacitor lowpass in IHP SG13G2, built from sg13_lv devices and cap_cmim capacitors and run from 1.2 V. The ladder simulates a doubly terminated LC ladder by the exact bilinear rules with five integrators, each a two-stage op-amp with its own switched-capacitor common-mode feedback. Every switch is an NMOS with bottom-plate early-phase sampling.

The filter is double-sampled. Each integrator has two sets of capacitors that take turns, so both phases of the 40 MHz clock transfer charge and the filter runs at 80 MS/s. Each op-amp has a whole 12.5 ns phase to settle, where a single-sampled filter at the same rate would give it half that. The cost is an image. When the two capacitors of a twin pair differ, or the two phases sample at unequal spacing, the gain alternates from one half period to the next. That modulates the signal by half the output rate, and a tone at fin leaves a small copy at 40 MHz minus fin (36.67 MHz for a 3.333 MHz tone). The specification holds this image to -50 dBc at 3 sigma, untrimmed, and the real-number model predicts it from the twin ratios and clock skew that short transistor benches measure.

## Ports

| Port | Direction | Use |
|---|---|---|
| vinp, vinn | in | differential input at 0.30 V common mode, 0.6 Vpp differential full scale |
| voutp, voutn | out | differential output around vcm, drives the ADC's samplers (two 1 pF per side in every bench, one for each phase) |
| s1, s2 | out | the ADC's sampling phases, buffered copies of the filter's delayed phases p1d and p2d |
| vcm | in | 0.30 V common-mode reference from the ADC, decoupled on chip by about 19 pF of MIM and about 300 pF of NMOS gate |
| clk | in | 40 MHz clock, 47 to 53 % duty, high is phase 1 |
| en | in | enables the bias and starts the start-up sequence, low clears it at once |
| rst_n | in | system reset, asserted asynchronously and released on a clock edge |
| ready | out | high once the integrators have left reset |
| vdd, vss | supply | 1.08 to 1.32 V |

The benches drive the inputs through 200 ohm per side, the clock with 0.2 ns edges and vcm through 1 kohm, so you should expect the figures below from a source of that kind.

The filter's output is valid on both phases, so the ADC must sample it on both, with one sampler per side for each phase. Connect each phase's sampler to the output while its s is high and clear it while the other phase's s is high. It then connects at the start of a transfer, when the filter's delayed phase rises, and opens after the filter's early phase has frozen the output. A sampler gated by clk itself connects about 0.3 ns before the filter's phase ends and kicks the output that the other phase's branches are sampling, which raises the DC gain by 5 %, lowers the corner by 2 % and puts a -53 dBc image on the output.

| ADC timing | Value at tt |
|---|---|
| Sampler connected | while s1 (phase 1) or s2 (phase 2) is high, about 12 ns a phase |
| Sampler cleared to the reference | while the other phase's s is high |
| Load the benches place | 1 pF cap_cmim per side for each phase, one nsw to connect it and one to clear it |

The sequencer ctrl is synthesised to kit cells and sits inside the filter. Its outputs stay on chip.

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

Each figure names the run that made it.

| Run | What it is |
|---|---|
| CI | `.ci/run` on a clean clone of commit 33c72e8 on 2026-12-23, which ran `signoff run` on both configurations. Every row that the earlier CI run of dd3fe08 also judged gave the same figure in both. |

The Source column says what was simulated. "Schematic, I3 extracted" is the whole filter with the drawn core of I3 as Magic extracted it, and every other cell as its schematic with estimated wire loads and plate parasitics. "Schematic" is a block bench on schematics alone, "extracted" is the drawn core alone, and "model" is the real-number SystemVerilog model with parameters from block benches at the same corner. A blank figure is a corner the row does not run at.

### Filter

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | Run | State |
|---|---|---|---|---|---|---|---|---|
| function_tt, -3 dB frequency at tt | 9.8 to 10.2 MHz | schematic, I3 extracted | 9.818 |  |  |  | CI | met |
| f3db, -3 dB frequency | 9.8 to 10.2 MHz | schematic, I3 extracted | 9.818 | 9.869 | 9.802 | 9.817 | CI | met |
| atten_1p25fc, attenuation at 1.25 fc | 30 dB or more | schematic, I3 extracted | 50.11 | 36.07 | 35.99 | 51.98 | CI | met |
| ripple, passband ripple to 0.9 fc | 0.5 dB or less | schematic, I3 extracted | 0.474 | 0.284 | 0.508 | 0.568 | CI | unmet at ss_cold and ff_cold |
| atten_1p3fc, attenuation at 1.3 fc (stretch) | 36 dB or more | schematic, I3 extracted | 38.79 | 33.11 | 32.82 | 43.97 | CI | unmet at ss_hot and ss_cold, gates nothing |
| stopband_floor, least attenuation from 1.25 fc to 40 MHz | 30 dB or more | schematic, I3 extracted | 36.28 | 31.92 | 31.73 | 39.53 | CI | met |
| thd, 0.6 Vpp at fc/3 | -55 dBc or better | schematic, I3 extracted | -58.50 |  |  |  | CI | met |
| swing_thd, 0.6 Vpp at fc/3 | -50 dBc or better | schematic, I3 extracted | -58.50 | -51.50 | -45.88 | -67.26 | CI | unmet at ss_cold |
| swing_gain, 0.6 Vpp tone against 0.06 Vpp, dB | -0.1 to 0.1 dB | schematic, I3 extracted | -0.017 | -0.034 | -0.073 | -0.007 | CI | met |
| swing_cm, output common mode against vcm, mV | -30 to 30 mV | schematic, I3 extracted | 22.5 | 30.8 | 26.6 | 23.5 | CI | unmet at ss_hot |
| power, with a full-scale tone | 30 mW or less | schematic, I3 extracted | 17.98 |  |  |  | CI | met |
| coupled_settling, I4 at 11 ns into a held phase | 0.1 % or less | schematic, I3 extracted |  | 6.51 |  |  | CI | unmet |
| snr, in band at 0.6 Vpp, estimate from .noise and kT/C | 50 dB or more | schematic | 50.66 | 50.10 | 52.01 | 51.05 | CI | met |

ngspice has no periodic noise analysis, so snr is an estimate. It adds the .noise of each op-amp in its transfer-phase network to the kT/C noise of every switched capacitor, through the synthesis script's noise gains.

### Blocks

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | Run | State |
|---|---|---|---|---|---|---|---|---|
| loop_dm, differential margin, worst integrator | 60 deg or more | schematic | 67.05 | 67.07 | 69.72 | 65.88 | CI | met |
| loop_cm, common-mode margin, worst integrator | 45 deg or more | schematic | 93.60 | 84.43 | 81.14 | 94.23 | CI | met |
| startup, bias to 1 % | 5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | CI | met |
| bias_settle, bias within 1 % of a started copy | 0.5 us or less | schematic | 0.047 | 0.028 | 0.064 | 0.047 | CI | met |
| rails_start, output common mode after either rail | 50 mV or less from vcm | schematic | 28.8 | 36.0 | 41.0 | 23.4 | CI | met |
| clock_window, settling window at 47 % duty | 11 ns or more | schematic | 11.34 | 11.11 | 11.13 | 11.47 | CI | met |
| clock_clear_gap, delayed phase clear of the other early phase | 0 ns or more | schematic | 0.052 | 0.085 | 0.105 | 0.029 | CI | met |
| switch_time_constant, largest branch | 0.6 ns or less | schematic |  | 0.543 | 0.528 |  | CI | met |

### Mismatch

These rows run 30 samples at tt with fixed seeds and the kit's mismatch models on every transistor and capacitor of the bench.

| Row | Limit | Source | Figure over 30 samples | Run | State |
|---|---|---|---|---|---|
| loop_dm_mismatch, worst integrator | 60 deg or more | schematic | 64.33 deg (sample 26) | CI | met |
| loop_cm_mismatch, worst integrator | 45 deg or more | schematic | 92.80 deg (sample 23) | CI | met |
| output_cm_mismatch, furthest integrator | -30 to 30 mV from vcm | schematic | 51.1 mV (sample 24) | CI | unmet |
| clock_skew, p1 against p2 sampling edge, sigma | 10 ps or less | schematic | 5.92 ps, mean -35.0 ps | CI | met |
| twin_in_p to twin_e45_n, 22 twin pairs, sigma of each | 0.11 % or less | schematic | 0.097 % at worst (twin_in_n) | CI | met by every pair |
| image, at 40 MHz minus fin, mean plus 3 sigma as amplitude ratio | 0.003162 or less (-50 dBc) | model, twins and skew from schematic benches | 0.000195 (-74.2 dBc) | CI | met |
| image_worst, worst of the 30 samples (stretch) | 0.003162 or less | model, twins and skew from schematic benches | 0.000163 (-75.7 dBc, sample 19) | CI | met, gates nothing |

### Model against transistors

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | Run | State |
|---|---|---|---|---|---|---|---|---|
| model_f3db, model's -3 dB frequency against the transistors' | -1 to 1 % | model against schematic, I3 extracted | +1.78 | +0.14 | +1.97 | +1.75 | CI | unmet at tt, ss_cold and ff_cold |
| model_thd, model's distortion against the transistors' | -3 to 3 dB | model against schematic, I3 extracted | -32.7 (-91.2 against -58.5 dBc) |  |  |  | CI | unmet |

### Sequencer

The sequencer's rows do not depend on a corner. The flow times its own slow and fast corners with a 5 % derate.

| Row | Limit | Source | Figure | Run | State |
|---|---|---|---|---|---|
| ctrl_failures, self-checking bench failures | 0 | RTL in Icarus | 0 | CI | met |
| ctrl_reset, outputs unknown after reset from unknown flops | 0 | RTL in Icarus | 0 | CI | met |
| ctrl_setup, worst setup slack | 0 ns or more | routed layout, kit's OpenROAD flow | 3.97457 ns | CI | met |
| ctrl_hold, worst hold slack | 0 ns or more | routed layout, kit's OpenROAD flow | 0.122193 ns | CI | met |
| ctrl_route, routing violations | 0 | routed layout, kit's OpenROAD flow | 0 | CI | met |

### Drawn core

I3's op-amp, its cmfb and its integrating array are drawn as one cell. DRC shows no error, LVS matches it against its schematic, and the rows below come from its extracted netlist alone.

| Row | Limit | Source | tt | ss_hot | ss_cold | ff_cold | Run | State |
|---|---|---|---|---|---|---|---|---|
| core_loop, differential margin in transfer | 60 deg or more | extracted | 64.95 | 65.15 | 67.57 | 63.80 | CI | met |
| core_loop_cm1, first-stage common-mode margin | 45 deg or more | extracted | 93.02 | 80.79 | 77.96 | 94.22 | CI | met |
| core_loop_cm2, output common-mode margin | 45 deg or more | extracted | 117.53 | 98.55 | 96.44 | 120.53 | CI | met |
| core_loop_reset, differential margin with the reset switch | 60 deg or more | extracted | 64.90 | 65.12 | 67.52 | 63.73 | CI | met |

### Unmet rows

Eight rows miss their limits. The pending list that CI prints keeps the seven binding ones with their figures, and the stretch row is printed and gates nothing.

- ripple is 0.508 dB at ss_cold and 0.568 dB at ff_cold against 0.5 dB. Three attempts did not find the cause.
- coupled_settling is 6.51 % at ss_hot against 0.1 %. The loops cross at 68 MHz, not at the 190 MHz that the settling budget needs.
- output_cm_mismatch is 51.1 mV in its worst sample against 30 mV, and swing_cm is 30.8 mV at ss_hot. The op-amp's replicas do not hold the drivers' drain voltages, and that fix is not yet made.
- swing_thd is -45.88 dBc at ss_cold against -50 dBc. The distortion is not yet traced to a block.
- model_f3db is +1.78 % at tt, +1.97 % at ss_cold and +1.75 % at ff_cold against 1 %. The model's response lies about 2 % above the transistors' in frequency, with less DC gain and less ripple, and the cause is not found.
- model_thd is 32.7 dB apart at tt against 3 dB. The op-amps' static transfer and slew do not make the filter's distortion, and the mechanism that does is not in the model yet.
- atten_1p3fc, a stretch row, is 33.11 dB at ss_hot and 32.82 dB at ss_cold against 36 dB. It gates nothing.

The image row is met on the model, but filter_thd's records on transistors hold a linear image of -53 dBc with no mismatch, which the model does not hold, so the image's margin rests on a model that misses it. Beyond the four corners, the whole filter was not run at its crossings, and ladder_settling misses coupled_settling at every corner crossing.

## Plots

`make plots` drew both plots with `tclsh doc/plots.tcl build/signoff/sawladder/spec` from the CI run. The response at each corner comes from filter_impulse on transistors (schematic, I3 extracted), and the model's beside it from model_match at the same corner.

The magnitude response is on the left at passband scale and on the right over the whole band to 40 MHz. The dashed line is the model's response at the same corner. Both come from 192 samples of the impulse response, cut as for the f3db row, by DFT against the DC gain.

![Magnitude response against DC](response.png)

The spectrum is that of the 0.6 Vpp differential tone at fc/3 (3.333 MHz) at tt, 96 coherent samples, in dBc against the tone. The third harmonic at 10 MHz reads -58.5 dBc. The bin at 36.67 MHz reads -53.0 dBc. At fc/3 the 11th and 13th harmonics fold onto it too, but filter_thd's small tone, a tenth of full scale, reads -53.7 dBc there, so the line is a linear image. It comes with no mismatch, and the model does not hold it. The note on the image with no mismatch gives its figures.

![Output spectrum of the full-scale tone at tt](spectrum.png)
