# Whole filter: an image with no mismatch

## What was seen

filter_thd's records in the `.ci/run` of 33c72e8 on 2026-12-23 hold a line at 36.67 MHz, 40 MHz minus the tone, with no mismatch in the run. The small tone is a tenth of full scale and one 24-sample period of the tone, which resolves 36.67 MHz as its bin 11.

| Corner | Full-scale tone, 96 samples | Small tone, 24 samples |
|---|---|---|
| tt | -53.02 dBc | -53.73 dBc |
| ss_hot | -52.19 dBc | -53.44 dBc |

The line keeps its level in dBc at a tenth of the amplitude, where an eleventh harmonic would fall by about 200 dB, so it is a linear image. The model, with the same corner's op-amps and the nominal sampling-edge skew of -34 ps, gives -120 dBc, since the input's skew image is filtered by the stopband before it reaches the output.

## Cause

Not found. An image with no mismatch needs the two phases to differ after the input, in a way that the model doesn't hold. The model gives both phases the same 11 ns window and the same settling. On transistors the two phases' windows come from clkgen's separate edges, the cmfb's two capacitor sets alternate with the phases, and I3's drawn core gives those sets different wiring. With the coupled network settling to within about 1 % at tt, a window difference of a fraction of a nanosecond between the phases would alternate the gain by the 0.4 % that -53 dBc needs.

## State

The image row is judged on the model, as the specification says, and the model meets it at -74.2 dBc at 3 sigma. That margin rests on the model, which does not yet hold this line, so `signoff/pending` lists it as image_systematic. The next step is to print each phase's settling window from clkgen at tt and to give the model a window for each phase.
