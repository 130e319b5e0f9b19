# Whole filter: distortion at tt

## What was seen

filter_thd gives -53.06 dBc at tt with the 0.6 Vpp tone at fc/3, against -55 dBc. A scratch copy of the deck saved every integrator's differential output and took each one's spectrum over the same 96 samples (signoff sim of the copy at tt, before the switches were lengthened).

| Node | Tone | Third harmonic | THD |
|---|---|---|---|
| input pins | 0.600 Vpp | -124 dBc | -123.7 dBc |
| I1 | 0.282 Vpp | -56.6 dBc | -56.6 dBc |
| I2 | 0.195 Vpp | -49.4 dBc | -49.4 dBc |
| I3 | 0.329 Vpp | -51.3 dBc | -51.3 dBc |
| I4 | 0.318 Vpp | -48.8 dBc | -48.8 dBc |
| I5, the output | 0.609 Vpp | -53.1 dBc | -53.1 dBc |

The second harmonic is 60 dB under the third at every node. A single side of the output carries -37 dBc, so the even order cancels between the sides and the odd order does not.

## Cause

I1 already distorts at -56.6 dBc while each of its sides swings only 70 mV, far inside the 0.15 to 0.45 V range, so neither output stage is near its rails. The likely cause is a settling error with an odd-order part. At the start of each phase the branches dump their charge onto the summing nodes faster than the op-amp can follow, and the input pair's linear range is only some tens of millivolts. If the op-amp slews for a time that depends on the step, the linear settling left after it ends a signal-dependent fraction short. No run has yet separated slewing from linear settling. With the loop crossing at 101 MHz at tt, 1e-3 of the step remains after 11 ns, the size of the third harmonic seen. The nodes downstream of the bridged I1, I3 and I5 settle on the coupled network, which is slower still (see the note on the coupled network's settling).

## Fix, not yet made

The fix is the op-amp's loop bandwidth and slew rate, the same cause as the settling row. The attempts on the loop bandwidth are recorded in the op-amp's note on its loop unity-gain frequency, and none was kept. The thd row stays pending with its figure.
