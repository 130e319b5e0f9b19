# Block benches: the op-amp fed from an ideal bias

## What was seen

core_loop, opamp_rails, filter_noise and the model's network characterisation fed each op-amp 20 uA from an ideal current source at every corner. The filter's own constant-gm bias gives 20.2, 22.9, 12.2 and 19.8 uA per branch at tt, ss_hot, ss_cold and ff_cold (bias_startup's started currents), so at ss_cold the block figures came from an op-amp at 1.6 times the current it has in the filter.

## Fix

Every block bench now takes ib from the bias cell at its corner. benches/bias_feed.spice holds the bias cell with en high and its four other outputs in diodes like the op-amp's own, so its mirrors sit at the drain voltage they have in the filter. A constant-gm cell also has a state with no current, so each bench starts it on its branch with a nodeset on its reference diode, or an initial condition where the transient starts with uic. filter_noise names the bias cell among its bench's cells, since its deck is written at run time.

## Figures

Each figure is from `signoff sim` of one bench at one corner on 2026-12-24, against the CI run of 2421213 with the ideal 20 uA.

| Bench and figure | Corner | Ideal 20 uA | Bias cell |
|---|---|---|---|
| core_loop, loop unity-gain frequency | tt | 95.8 MHz | 96.6 MHz |
| core_loop, loop unity-gain frequency | ss_hot | 64.4 MHz | 69.0 MHz |
| core_loop, loop unity-gain frequency | ss_cold | 91.9 MHz | 68.8 MHz |
| core_loop, loop unity-gain frequency | ff_cold | 134.2 MHz | 133.8 MHz |
| core_loop, differential margin | tt, ss_hot, ss_cold, ff_cold | 65.0, 65.2, 67.6, 63.8 deg | 65.1, 66.0, 64.6, 63.8 deg |
| core_loop, cm1 margin | tt, ss_hot, ss_cold, ff_cold | 93.0, 80.8, 78.0, 94.2 deg | 92.8, 70.4, 89.4, 94.2 deg |
| core_loop, cm2 margin | tt, ss_hot, ss_cold, ff_cold | 117.5, 98.5, 96.4, 120.5 deg | 117.4, 86.5, 110.1, 120.5 deg |
| filter_noise, snr | tt, ss_hot, ss_cold, ff_cold | 50.66, 50.10, 52.01, 51.05 dB | 50.65, 49.98, 52.40, 51.06 dB |
| opamp_rails, rails_cm_error | tt, ss_hot, ss_cold, ff_cold | 28.8, 36.0, 41.0, 23.4 mV | 28.8, 39.2, 34.8, 24.6 mV |
| model_f3db (the model alone, against the CI run's transistors) | tt, ss_hot, ss_cold, ff_cold | 0.304, -0.492, 0.719, 0.361 % | 0.309, -0.225, 0.466, 0.361 % |

The model_f3db column with the bias cell comes from the model's characterisation and run alone, with the CI run's header and cells at each corner, against that run's transistor corner. The transistor filter itself always ran on the bias cell, so its figures do not move.

## What it leaves

At ss_cold the op-amp in the drawn core crosses at 68.8 MHz, the same as at ss_hot, and the model's op-amps there lose 2.2 dB of gain and a quarter of their gain-bandwidth, which brings the model's corner 0.25 % nearer the transistors'. snr at ss_hot falls to 49.98 dB against 50 dB, with each op-amp's output noise about 2 % higher. The run now holds the bias cell's own noise and an op-amp at 22.9 uA, and which of the two adds the noise was not separated. The bias's design for what the op-amps need over the corners is left for the op-amp's redesign.
