# Whole filter: distortion at ss_cold

## What was seen

filter_thd at every corner, with the drawn core in I3, gives these figures for the 0.6 Vpp differential tone at fc/3 (sign-off run of 2026-12-23). The project's row swing_thd holds -50 dBc at every corner, and the specification's thd row holds -55 dBc at tt.

| Corner | THD | Gain against the 0.06 Vpp tone | Output common mode against vcm |
|---|---|---|---|
| tt | -58.52 dBc | -0.017 dB | 22.5 mV |
| ss_hot | -51.63 dBc | -0.033 dB | 30.8 mV |
| ss_cold | -45.83 dBc | -0.073 dB | 26.6 mV |
| ff_cold | -67.65 dBc | -0.007 dB | 23.5 mV |

## Cause

Not traced yet. The distortion grows as the transistors slow, and ss_cold has both the slowest switches at the largest source-bulk bias and the op-amps' least headroom at 1.08 V. The gain loss of the large tone grows in the same order, which points at a swing limit in the op-amps or at the switches' on-resistance rising with the signal, more than at settling. No attempt has been run. The next runs are filter_thd at ss_cold with each integrator's output swing printed, and switch_time at ss_cold with the branch's sampled voltage at the peaks of the tone.

## State

swing_thd stays in `signoff/pending` at -45.8 dBc. The thd row at tt is met.
