# Model: distortion far below the transistors'

## What was seen

At tt with the 0.6 Vpp differential tone at fc/3, the model gives -91.2 dBc of THD with each op-amp's static transfer and slew rate as measured in its network (gain 68.9 dB, cubic term 0.38 per V2, slew 284 to 343 V/us, from the run of model_match at tt on 2026-12-23). filter_thd gave -58.5 dBc on transistors at tt in the CI run of dd3fe08. model_thd allows 3 dB between them, and they are 32.7 dB apart.

## Cause

The op-amps' static transfer and slew do not make the filter's distortion. The cubic term drops the gain by 3.4 % at the 0.3 V differential peak, which the loop gain of about 700 reduces to a few parts per million. What distorts the filter on transistors is outside the model: the switches' signal-dependent resistance with incomplete settling, the input's 200 ohm and sampling switch, the common-mode loops under a large swing, or the op-amp's dynamic error within the settling window.

## Attempts

| Attempt | Model | Transistors | thd_error_db | Run |
|---|---|---|---|---|
| 1. Static transfer and slew from each op-amp's network | -91.2 dBc | -58.5 dBc | -32.7 | CI run of 33c72e8 |
| 2. The ADC's samplers on both phases, gated by s1 and s2, in every whole-filter bench | -91.2 dBc | -84.7 dBc | -6.5 | `signoff sim` of model_match at tt, 2026-12-24 |
| 3. The model given each phase's window, each branch's switch resistance and the sampler's charge | -91.3 dBc | -84.9 dBc | -6.4 | `signoff sim` of filter_thd at tt, 2026-12-24 |

The second attempt found the transistors' main distortion. The ADC's one-phase sampler, gated by clk, kicked the output just before phase 2's branches sampled it, and with the load on both phases the transistor filter's THD fell by 26 dB. The third left the model's THD where it was, because a linear switch resistance and a linear sampler add no distortion.

## State

The `.ci/run` of 2026-12-24, with vcm's dummy switches and decoupling in the filter, gave the transistors -85.8 dBc and the model -91.3 dBc, 5.5 dB apart, against 3 dB. The transistors' remaining distortion is at -85 dBc, where the switches' signal-dependent resistance, the sampler's charge at a varying output and the op-amps' dynamic error within the window are each of about the right size, and the model holds none of them as a nonlinearity. model_thd stays in `signoff/pending` with its figure after these three attempts.
