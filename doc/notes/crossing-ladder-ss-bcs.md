# Crossings: the ladder loses its step at ss_bcs

## What was seen

`make crossings` ran ladder_settling at ss_bcs (ss transistors, bcs passives, 1.08 V, 125 C). I4's output moved 1.56 mV at 11 ns into the held phase and was back to 0.4 uV at 55 ns, so the bench printed a settling error of 25346 %. At ff_hot_low the same deck gives a 6.76 mV step that holds, with 0.104 % at 11 ns.

| Crossing | At 11 ns | At 55 ns | settling_error_pct |
|---|---|---|---|
| ff_hot_low | 6.761 mV | 6.754 mV | 0.104 |
| ss_bcs | 1.562 mV | 0.0004 mV | 25346 |

## Cause

Not found. The step reaches I4 and then decays within the 60 ns hold, as if a path discharges the integrating capacitors while phase 1 is held. opamp_loop, opamp_rails and switch_time all pass at ss_bcs, so each block alone works there. The next runs to make are ladder_settling at ss_bcs with every integrator's output and summing node printed, and the same with the 60 ns hold cut to 25 ns.

## State

The miss stands in `doc/crossings.md` and in `signoff/pending` under the key crossings_ladder. The whole filter was not run at ss_bcs, so whether the running filter shows the same decay is not known.
