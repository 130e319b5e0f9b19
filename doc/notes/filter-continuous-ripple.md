# Whole filter: ripple over 0.5 dB with a continuous-time input

## What was seen

filter_multitone drives the whole filter with a continuous-time multisine of 28 tones from 0.5 to 14 MHz, 10 mV differential each, and reads the ADC's samplers where s1 and s2 fall. Before the fix it gave these figures (`signoff sim` of filter_multitone, 2026-12-25), against filter_impulse's from the CI run of 3ec10fc, whose pulse is held across the sampling edge.

| Corner | Ripple, multisine | Gain at 9 MHz against 0.5 MHz | Ripple, impulse |
|---|---|---|---|
| tt | 0.530 dB | +0.41 dB | 0.240 dB |
| ss_hot | 0.630 dB | +0.54 dB | 0.404 dB |
| ss_cold | 0.448 dB | +0.32 dB | 0.312 dB |
| ff_cold | 0.418 dB | +0.28 dB | 0.214 dB |

The passband tilted up toward its edge by 0.3 to 0.5 dB. The prototype loses 0.04 dB at 9 MHz.

## Cause

The delay-free path (the input twins into I1, on through the bridging capacitors to I3 and I5) tracked the input until the early phase opened. A moving input left each op-amp behind by its slope over the loop's crossover, which is near 68 MHz, and that lag grows with frequency. filter_impulse's pulse is still for 6 ns before its sampling edge, so the network settles and the lag never shows there.

A first guess put the tilt in the input branch alone, because its twin sampled against vcm carries no lag and the one on the summing node does. Twins that swap between the two summing nodes, so that both samples see the same lag, left the tilt as it was. The lag inside the network, not the input branch's asymmetry, sets it.

## Fix

The input twins' top plates have their own switches on two input phases, p1in and p2in, which fall at clk's own edges through matched paths. clkgen's network phases (p1, p1d, p2, p2d, and s1 and s2 with them) come from clk through a delay line of two identical RC stages, so each early phase falls a hold of 4.2 to 6.1 ns after its input phase at 47 % duty. The input's charge is frozen at the clock edge, which is now the input's sampling instant, and the network settles on a still input for the hold. The windows keep their length, and the bottom-plate order holds, since each input top plate opens before its bottom plate.

filter_impulse and filter_thd now read the output 0.1 ns before each early phase falls. Their decks measure the delay from the clock edge to that fall, since it moves with the corner.

## Attempts

The first five rows read a two-tone deck (3 and 9 MHz, 50 mV differential each) at the filter's output 0.1 ns before each clock edge, and give the 9 MHz gain less the 3 MHz gain, from `signoff sim` on scratch copies. The prototype's ideal gate stands in for the input phases with a B source.

| Attempt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| As built | 0.532 dB | 0.639 dB | | |
| 1. Input twins swapping between the summing nodes, not kept | 0.540 dB | | | |
| 2. Ideal input phases opening 3, 5 and 7 ns before the early phase | 0.149, 0.077 and 0.056 dB | 0.004 dB (5 ns) | | |
| 3. clkgen with the delay line and input phases (prototype) | 0.098 dB | | 0.097 dB | 0.084 dB |
| 3. clkgen as drawn in xschem | 0.096 dB | | | |

Two-tone gains read 5 ns before the early phase falls are not the sign-off figures. The sign-off figures are in the datasheet.

## Clock figures

clkgen_edges at 47 % duty gives these figures. The four corners come from the `.ci/run` of 65107b5, and the crossings from `signoff sim` of clkgen_edges on 2026-12-25 with scratch corner files that hold crossings.tcl's settings. The hold and the transfer are the shorter of the two phases'.

| Corner | Hold | Transfer | Window | Clear gap |
|---|---|---|---|---|
| tt | 4.940 ns | 6.313 ns | 11.337 ns | 0.044 ns |
| ss_hot | 5.836 ns | 5.132 ns | 11.056 ns | 0.072 ns |
| ss_cold | 6.097 ns | 4.884 ns | 11.058 ns | 0.094 ns |
| ff_cold | 4.247 ns | 7.163 ns | 11.505 ns | 0.022 ns |
| ff_hot_low | 4.447 ns | 6.788 ns | 11.392 ns | 0.030 ns |
| ss_bcs | 4.547 ns | 6.434 ns | 11.141 ns | 0.081 ns |
| ff_wcs | 5.513 ns | 5.892 ns | 11.438 ns | 0.018 ns |
| tt at 53 % duty | 4.885 ns | 6.203 ns | 11.134 ns | 0.044 ns |

## Results

filter_multitone in the `signoff run` of 2026-12-25 of the tree before the co-simulated sequencer's output delay went to 100 ps, against 0.5 dB of ripple. The `.ci/run` of 65107b5 gives 0.215, 0.275, 0.406 and 0.203 dB.

| Corner | Ripple | Gain at 3 MHz | Gain at 9 MHz | f3db | Attenuation at 1.25 fc |
|---|---|---|---|---|---|
| tt | 0.215 dB | -0.174 dB | -0.099 dB | 9.917 MHz | 52.99 dB |
| ss_hot | 0.276 dB | -0.163 dB | -0.195 dB | 9.894 MHz | 40.61 dB |
| ss_cold | 0.405 dB | -0.178 dB | -0.405 dB | 9.839 MHz | 43.77 dB |
| ff_cold | 0.203 dB | -0.176 dB | -0.081 dB | 9.930 MHz | 47.55 dB |

## State

ripple_continuous meets 0.5 dB at every corner and stays as a row. clock_hold (4 ns or more) and clock_transfer (4.5 ns or more) hold the delay line's spread at every corner. The whole-filter benches take about 40 % more CPU time, because the network and the input switch at separate instants. image_no_mismatch at ss_hot reads -63.6 dBc against -60 dBc, where it read -79.7 dBc before. Its cause was not looked into.
