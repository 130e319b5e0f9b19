# Layout: low loop gain of the extracted core at 10 kHz

## What was seen

core_loop printed a differential loop gain of 38 dB at 10 kHz on the extracted core at tt, against 56 dB on the schematic, while the operating point agreed to 0.1 mV and the unity-gain frequency and margin moved little.

## Cause

The measurement. The differential probe and the cm2 probe ran in the same copy of the core, in the same two AC runs. On the symmetric schematic the common-mode injection leaves no differential trace, but the drawn core is not exactly symmetric, and the cm2 probe's large common-mode currents leaked into the differential current reading. The current-injection ratio fell from about 124 dB to a flat 38 dB, and the double-injection formula then returns that ratio instead of the loop gain.

| Netlist, tt, 10 kHz | Probes in the copy | Loop gain | Op-amp gain, outputs over summing nodes |
|---|---|---|---|
| schematic | differential and cm2 | 56.3 dB | 68.8 dB |
| extracted (one row of devices) | differential and cm2 | 38.3 dB | 68.8 dB |
| extracted (one row of devices) | differential only | 56.3 dB | 68.8 dB |

The op-amp's own gain is the same on both netlists, so there is no resistive path or mis-wired device.

## Fix

core_loop gives each probe a copy of the core to itself (differential, cm2 and cm1, each in transfer and in reset), and prints the op-amp's gain at 10 kHz beside the loop gain. The layout was also folded into two bands mirrored about a centre line, which balances sump against sumn and outp against outn.
