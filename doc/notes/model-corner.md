# Model: corner frequency above the transistors'

## What was seen

With the op-amps characterised in their networks at tt, the model's impulse response gives a -3 dB frequency of 9.992 MHz (`signoff sim signoff/sawladder.toml model_match --corner tt` on 2026-12-23, parameter file in its run folder). The whole filter on transistors gave 9.818 MHz at tt in the CI run of dd3fe08. The model reads 1.8 % high against the 1 % that model_f3db allows. With ideal op-amps the model gives 10.000 MHz, so the op-amps' finite gain, bandwidth and second pole move it by only 0.08 %.

## Cause

Not found yet. The model holds the coupled network's charge equations, each op-amp's gain, unity-gain frequency, second pole, slew and static transfer, and the twins. It leaves out the switches' resistance, the 15 fF summing-node and 30 fF output wire estimates, the bottom-plate parasitics and the slow settling tail that ladder_settling finds in the coupled network (6.5 % at ss_hot, against the model's near-complete settling). Any of these that lowers the transistors' corner is missing from the model.

## Fix

None yet. The next step is to run the model with the settling error that ladder_settling measures, by a step of the coupled network in the model against the same step on transistors, and to add the switch resistance to the model's charge transfer if the tail comes from it. model_f3db stays in the pending list until then.
