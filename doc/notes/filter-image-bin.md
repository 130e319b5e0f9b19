# Whole filter: a line at the image's frequency with no mismatch

## What was seen

The full-scale tone of the model_match run at tt (`signoff sim signoff/sawladder.toml model_match --corner tt` on 2026-12-23, filter_thd's deck on transistors, no mismatch) reads -53.0 dBc at 36.67 MHz, 40 MHz minus the tone. Its third harmonic reads -58.5 dBc. The model, with the same run's op-amps and the nominal sampling-edge skew of -34 ps, gives an image of -120 dBc.

## Cause

Not found. At fc/3 the eleventh and thirteenth harmonics fall on 36.67 MHz, so the 96-sample record can't tell a harmonic from an image. An image with no mismatch would come from a difference between the two phases that the model doesn't hold, such as unequal settling of the early and delayed phases. The image row is judged on the model, as the specification says, so this line gates nothing, but the model can only be trusted on the image once the line is explained.

## Next

filter_thd's small tone, a tenth of full scale, is one 24-sample period of the tone, which resolves 36.67 MHz as its bin 11. A linear image keeps its level in dBc there, and an eleventh harmonic falls by about 200 dB. The CI run's small records at every corner will tell which it is.
