# Model: distortion far below the transistors'

## What was seen

At tt with the 0.6 Vpp differential tone at fc/3, the model gives -91.2 dBc of THD with each op-amp's static transfer and slew rate as measured in its network (gain 68.9 dB, cubic term 0.38 per V2, slew 284 to 343 V/us, from the run of model_match at tt on 2026-12-23). filter_thd gave -58.5 dBc on transistors at tt in the CI run of dd3fe08. model_thd allows 3 dB between them, and they are 32.7 dB apart.

## Cause

The op-amps' static transfer and slew do not make the filter's distortion. The cubic term drops the gain by 3.4 % at the 0.3 V differential peak, which the loop gain of about 700 reduces to a few parts per million. What distorts the filter on transistors is outside the model: the switches' signal-dependent resistance with incomplete settling, the input's 200 ohm and sampling switch, the common-mode loops under a large swing, or the op-amp's dynamic error within the settling window.

## Fix

None yet. model_thd stays in the pending list. A trace of the distortion to one block, as the note on the distortion at ss_cold began, is the next step, and the model gains the mechanism that it finds.
