# The model held one window for both phases

## What was seen

The model settled both phases over one 11 ns window typed into the characterisation script, moved no charge through the switches and left out the ADC's sampler. A difference between the phases could therefore not show in its image. The image row passed at 3 sigma 0.000195 (-74.2 dBc, worst sample 0.000163) in the CI run of 33c72e8, while the transistor filter showed -53 dBc with no mismatch.

## What the model now holds

| Entry | Meaning | Measured by |
|---|---|---|
| window1, window2 | Each phase's settling time, from the delayed phase's rise to the early phase's fall at mid-supply | clock_skew's clock generator at the bench's corner, as clkgen_edges measures it |
| switch NAME | Each switched branch's series resistance per side in its transfer phase | one nsw at the 0.3 V reference, gate at vdd, by its AC current |
| sampler | The ADC's sampling capacitor per side | the fixture's own sampler device, by its AC current at 1 MHz |
| output | I5's output load other than the sampler | I5's loop bench load in the capacitor file, less the sampler |

Each switched twin now carries its own top-plate charge. It meets its summing node through its branch's resistance, which is its bottom switch's nsw in parallel plus its integrator's top switch's nsw in parallel, counted from the ladder's netlist. Each phase's network settles over its own window. At the start of each window a cleared sampler shares its charge with I5's output, which holds its load and its integrating capacitor in series with the rest of its summing node.

The image bench measures both windows in its edges deck, so they take each sample's mismatch draw with the twins and the skew. The switch and the sampler come from a second deck of the same sample.

## Limits of this first cut

- The top switch is shared by all branches of an integrator, but each branch counts it as its own series resistance.
- The switch's resistance is taken at the 0.3 V reference. A bottom switch that passes an output near 0.45 V is slower.
- The sampler's kick leaves out the op-amp's own output and compensation capacitance, so it is larger than the transistors show. The transistor filter showed a 21 % kick with one 1 pF sampler (the design review's L1). The model shares with about 1.9 pF, which gives about 34 %.

## Figures

`signoff sim signoff/sawladder.toml image --corner tt` on 2026-12-24, with clkgen's matched paths and the ADC's samplers on both phases, read windows of 12.06 to 12.08 ns for phase 1 and 12.05 to 12.07 ns for phase 2 over its 30 samples, and sampling-edge skews of -9.4 to +10.0 ps.

| Run | 3 sigma | dBc | Worst sample |
|---|---|---|---|
| CI run of 33c72e8, one 11 ns window | 0.000195 | -74.2 | 0.000163 |
| `signoff sim` of image at tt, each phase's window, the switches and the sampler | 0.000195 | -74.2 | 0.000165 (sample 19) |

The image is still set by the twins' mismatch. `signoff sim` of filter_impulse at tt on the same day gave the model 9.987 MHz against the transistors' 9.945 MHz, +0.42 %, where the one-window model had given +0.47 % against the same transistor run.

## Tests

tests/model.test checks the image that unequal windows give against its closed form. It uses ideal op-amps except I2, whose summing node keeps a residue exp(-window beta 2 pi ugf) that differs between the phases. It also checks that the parameter reader fails on a missing window, on a missing switch resistance and on a missing sampler capacitance.
