# image: the bias cell missing from the bench's cells

## What was seen

In the CI run of 96fe1ac, every one of image's 30 samples stopped in its op-amp networks with "unknown subckt ... bias", so the image rows had no value. The planted twin_capacitor fault, which image catches, could then catch nothing, and sawladder ended in SIGNOFF FAIL.

## Cause

The model's network characterisation now feeds each op-amp from the bias cell through benches/bias_feed.spice. A command bench receives only the cells that its entry in signoff/sawladder.toml names. filter_impulse and filter_thd already named the bias cell, and image did not. The sweep's configuration had the same gap.

## Fix

image and model_sweep name the bias cell among their cells. `signoff sim` of image at tt on 7d99f84 then met image at 0.000195 (3 sigma of 30) and image_worst at 0.000165. The same bench on a copy with the twin_capacitor fault applied missed at 0.0230, so the fault is caught again. A whole `.ci/run` was not run after the fix.
