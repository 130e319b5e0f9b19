# Whole filter: which op-amp property moves the stopband notches

## What was seen

The transistor filter at tt puts its stopband notches at 12.37 and 18.23 MHz, the second filled to 46 dB, and its corner at 9.945 MHz. The synthesis's H(z) puts them at 12.7 and 17.1 MHz and 10.00 MHz. A trial with every op-amp replaced by an ideal macro brought them back, so the op-amps move them. This note finds which property of the op-amp does it, by substitution on the whole filter at tt.

## What was run

Each run is filter_impulse's transistor deck at tt from the CI run of 1e4fcd7 (the ADC's samplers on both phases), run directly with ngspice, not through signoff, on a scratch copy of the ladder. In every run the schematic core sits in I3, so that the five integrators are alike. The switches, clock, bias, sequencer and ADC load are the transistors of the CI run in every row. Each response is measured by `measure/impulse.tcl` with two notches, as filter_impulse does.

| Run | Op-amp in each integrator | Common-mode loop |
|---|---|---|
| Transistors | opamp | cmfb |
| Gain | Macro with the op-amp's DC gain of 2789 (68.9 dB), one pole at 1 GHz gain-bandwidth, a second pole at 3 GHz | Ideal, the output common mode held at vcm |
| Bandwidth | Macro with each op-amp's DC gain, gain-bandwidth and second pole from its network | Ideal |
| Slew | The bandwidth macro with each op-amp's slew rate | Ideal |
| Ideal common mode | opamp | Ideal, cmfb replaced by the control voltages its refreshed capacitors give |

The macro is linear. Its first stage is a transconductance into a resistor and capacitor that set the DC gain and the gain-bandwidth, its second pole is a second RC, and its outputs are ideal sources about vcm. In the slew run the first stage's current saturates through tanh at the slew rate times its capacitor. Each op-amp's figures are those filter_impulse characterised in its network in the same CI run.

| Op-amp | DC gain | Gain-bandwidth | Second pole | Slew rate |
|---|---|---|---|---|
| I1 | 2789 | 481.4 MHz | 423.6 MHz | 336 V/us |
| I2 | 2789 | 480.0 MHz | 247.1 MHz | 284 V/us |
| I3 | 2789 | 491.5 MHz | 203.1 MHz | 287 V/us |
| I4 | 2789 | 480.5 MHz | 287.0 MHz | 299 V/us |
| I5 | 2789 | 486.0 MHz | 389.6 MHz | 343 V/us |

## Figures

The gain, bandwidth and slew runs had not ended after 50, 52 and 44 CPU minutes, against 27 for the ideal common mode, so they have no row yet. Their first 300 ns ran at the transistor run's pace, so the macro slows once the filter runs.

| Run | DC sum | -3 dB | Ripple | First notch | Second notch |
|---|---|---|---|---|---|
| Synthesis, H(z) | 0.3000 | 10.00 MHz | 0.20 dB | 12.7 MHz | 17.1 MHz |
| CI run of 1e4fcd7, drawn core in I3 | 0.2995 | 9.945 MHz | 0.240 dB | 12.37 MHz, 76.5 dB | 18.23 MHz, 46.1 dB |
| Model, the CI run's parameters | 0.2993 | 9.987 MHz | 0.207 dB | 12.71 MHz, 132 dB | 17.12 MHz, 104 dB |
| Ideal common mode | 0.2999 | 9.949 MHz | 0.247 dB | 12.41 MHz, 64.1 dB | 18.21 MHz, 46.7 dB |
| Gain, macro of 1 GHz | 0.3000 | 9.942 MHz | 0.258 dB | 12.67 MHz, 66.8 dB | 17.12 MHz, 70.7 dB |
| Bandwidth, each op-amp's own | 0.3000 | 9.931 MHz | 0.264 dB | 12.48 MHz, 55.9 dB | 17.62 MHz, 49.3 dB |

## Where the notches go

The transistor records and the model's agree closely from their second sample on, and differ in the first. For the 0.3 V impulse the first sample is 0.00468 in the CI run and 0.00470 with the ideal common mode, against 0.00659 in the model. Put the model's first sample in the CI run's record, keep the other 191, and the same measurement gives the notches at 12.60 and 17.11 MHz, the second 83 dB deep, with the corner unchanged at 9.940 MHz. The same change to the ideal common-mode record gives 12.64 and 17.06 MHz. A first sample short by 0.0019 adds a flat error of 0.0064 of the DC sum to the whole spectrum, -44 dB, which fills a notch to that depth and moves it where the response lies near that level.

The first sample is the only one in which the input reaches the output within the phase that samples it. filter_impulse raises the input at 993.75 ns, in the middle of the phase that ends at the sampling edge of 1000.1 ns. The input branch is delay-free into I1, and I1 reaches I5 within the same phase through I3 and the two bridging capacitors, so the step crosses three op-amps in series in about 6.3 ns, where every later sample has the whole window of 12.1 ns. The model holds its input over each phase and gives this path the whole window.

A transistor run of the same deck with the input's edges moved to 0.8 ns after each sampling edge, so that the input holds over a whole window, stopped at 1.2 us, gives a first sample of 0.00646 against 0.00468 with the bench's edges and 0.00659 in the model, and its next eleven samples within 0.0006 of the CI run's. That confirms the cause on the first sample directly.

## What it means

The ideal common-mode loop leaves both notches and the corner where the transistors put them, so cmfb's switched action does not move them. With it the output common mode still sat 28.1 mV above the vcm pin (37.3 mV above the reference, vcm 9.1 mV up), as in the CI run (41.5 and 12.4 mV, 29.1 mV apart), so that offset comes from the op-amp's own common-mode control and not from cmfb's switching.

What moves the notches is the first sample, the input's delay-free path through I1, I3 and I5 in series within one phase. How far that path settles in the time left after the input's edge depends on the op-amps' speed in the coupled network, their gain-bandwidth and second pole. The gain macro of 1 GHz brings the notches back to 12.67 and 17.12 MHz, and the bandwidth macro with each op-amp's own figures takes them to 12.48 and 17.62 MHz. A tone at the input changes within every phase, so the same path's lag acts on every sample of a tone, and is a property of the filter, not of the bench alone. How much it costs a stopband tone was not measured.

The model cannot show it, because it holds each input sample over the whole phase. It takes every property that the substitution tests (gain, gain-bandwidth, second pole, slew, cubic), and its notches sit at the synthesis's. For the model to follow filter_impulse it needs the input's arrival within the phase (the bench's edge 6.3 ns before the sampling edge) on the delay-free input branch. For the op-amp's redesign the figure is the settling of the vin, I1, I3, I5 path in the time the input leaves it, the path that coupled_settling already misses at ss_hot.

## The model with the input's arrival

A scratch copy of the model took one change: in each half period the input branch keeps the previous sample until a given number of the window's 64 substeps before its end, and the new sample after. It ran at tt on the CI run's parameters on 2026-12-24, measured as above.

| Arrival before the window's end | DC sum | -3 dB | Ripple | First notch | Second notch |
|---|---|---|---|---|---|
| Whole window, as the model is | 0.2993 | 9.987 MHz | 0.207 dB | 12.71 MHz, 132 dB | 17.12 MHz, 104 dB |
| 40 substeps, 7.54 ns | 0.2993 | 9.987 MHz | 0.205 dB | 12.71 MHz, 60.3 dB | 17.05 MHz, 60.4 dB |
| 33 substeps, 6.22 ns | 0.2993 | 9.975 MHz | 0.221 dB | 12.53 MHz, 56.2 dB | 17.64 MHz, 51.8 dB |
| 28 substeps, 5.28 ns | 0.2993 | 9.966 MHz | 0.228 dB | 12.33 MHz, 61.9 dB | 18.56 MHz, 46.8 dB |
| Transistors, CI run | 0.2995 | 9.945 MHz | 0.240 dB | 12.37 MHz, 76.5 dB | 18.23 MHz, 46.1 dB |

The bench's edge comes about 6.2 ns before the sampling edge, 33 substeps. Between 33 and 28 substeps the model's notches bracket the transistors', and its corner comes 0.1 to 0.2 % closer to theirs. So the model already holds the op-amp property that moves the notches, the settling of its gain-bandwidth and second pole along the delay-free path, and lacked only the time that the bench leaves it.

## Fix

The model's impulse stimulus now carries the input's arrival. filter_impulse reads it from its own deck, as the time from the midpoint of vinp's first step (993.85 ns) to the record's sampling edge (1000.0 ns), 6.15 ns, and make sweep takes the same. In each window the input branch keeps the previous sample until the substep nearest its arrival and takes the new one there. A tone still holds each sample over the window. The unit tests check that the summing node's residue falls by equal factors for equal steps of the arrival, that ideal op-amps give the same response whenever the input arrives, and that a stimulus without its arrival fails. The op-amp's redesign, which speeds the same settling, is the fix on transistors.

`signoff sim` of filter_impulse at each corner on 2026-12-24 with the arrival gives the model's figures below. The transistor figures are those of the same runs.

| Corner | Model -3 dB | Transistors -3 dB | model_f3db | Before the arrival | Model notches | Transistors' notches |
|---|---|---|---|---|---|---|
| tt | 9.975 MHz | 9.945 MHz | +0.30 % | +0.42 % | 12.53, 17.64 MHz | 12.37, 18.23 MHz |
| ss_hot | 9.922 MHz | 9.971 MHz | -0.49 % | -0.58 % | 12.13, 20.29 MHz | 12.25, 21.02 MHz |
| ss_cold | 9.984 MHz | 9.913 MHz | +0.72 % | +0.80 % | 12.46, 18.08 MHz | 12.13, 21.07 MHz |
| ff_cold | 9.993 MHz | 9.957 MHz | +0.36 % | +0.32 % | 12.77, 16.90 MHz | 12.60, 17.34 MHz |

Before the arrival is the CI run of 1e4fcd7, whose transistor figures these runs repeat. The model now moves its notches the way the transistors' move, most at the slow corners. It still moves them less, most at ss_cold. At tt its first sample is 0.0058 against the transistors' 0.0047, so the transistors' path settles slower than the model's network figures give it.

The corner is mostly a separate matter. Putting the model's first sample in the CI record moves it by 0.005 MHz only. The model with the arrival at 33 substeps, which also changes the second sample as the input falls within its window, lowers it by 0.12 %, and leaves it 0.30 % above the transistors'.

## Not done

The slew run, stopped unfinished. The gain and bandwidth rows already part the properties: the macro with the op-amps' DC gain and a fast pole puts the notches on the synthesis's, and the same macro with each op-amp's own gain-bandwidth and second pole moves them most of the way to the transistors'. The DC gain does not move them, and the gain-bandwidth and second pole do.
