# Crossings: the network's common mode rings at ss_bcs

## What was seen

`make crossings` on commit 8a4dd20 (2026-12-24) ran ladder_settling and filter_impulse at ss_bcs (ss transistors, bcs passives, 1.08 V, 125 C). ladder_settling printed a step of 5.07 mV at I4 and a settling error of 54.96 %, I4 reading 7.78 mV at 11 ns into the held phase and 4.99 mV at 55 ns. The earlier design gave 25346 % there, with a step that decayed to nothing within the hold. filter_impulse missed six rows at the same crossing, among them vcm_ripple with 88.5 mV against 10 mV, while ss_hot, which differs from it only in its wcs passives, met all six in the CI run of commit 2421213.

## What a probe showed

A scratch copy of ladder_settling with every integrator's outputs, summing nodes and first-stage outputs, cmfb's cm1 and vcm saved (`signoff sim` of that copy at ss_bcs, 2026-12-24) shows the whole network's common mode swinging with vcm, with a period of about 150 ns. The table gives each quantity's mean over one clock period.

| Time | vcm | I1 output common mode | I2 output common mode | I2 first-stage output |
|---|---|---|---|---|
| 150 ns | 0.539 V | 0.736 V | 0.856 V | 0.132 V |
| 200 ns | 0.147 V | 0.079 V | 0.058 V | 0.694 V |
| 300 ns | 0.489 V | 0.560 V | 0.783 V | 0.221 V |
| 350 ns | 0.162 V | 0.153 V | 0.060 V | 0.622 V |
| 450 ns | 0.471 V | 0.546 V | 0.705 V | 0.272 V |
| 500 ns | 0.175 V | 0.182 V | 0.071 V | 0.580 V |
| 575 ns | 0.459 V | 0.547 V | 0.645 V | 0.282 V |

Each peak of I2's common mode is about a tenth below the one before, so the ringing dies over microseconds and is still going when the step arrives at 600 ns. With the clock held from 600 ns, vcm falls from 0.472 V to 0.212 V by 655 ns and every output's common mode follows it, which carries I4's differential step down with it. From 100 ns on, every cmfb's cm1 moves only between 0.236 and 0.322 V while vcm swings from 0.054 to 0.604 V, so no op-amp's common-mode control saturates. Each cmfb follows vcm, and the ringing is a mode of the whole network through vcm's 1 kohm and its decoupling: the outputs' common mode pumps charge into vcm through the switched capacitors, and vcm sets the outputs' common mode through cmfb.

## Cause

Not settled. The same probe at ss_hot, which differs only in its wcs passives, shows the same mode damped: vcm's period means go 0.437, 0.218, 0.383 and 0.341 V at 150, 200, 300 and 350 ns and stay within 0.325 to 0.344 V from 400 ns on, and the step settles to 8.16 %, the figure that the op-amps' loop speed sets at ss_hot. So the bcs passives take the mode's damping away. The probe with bcs resistors alone (ss_rbcs, wcs capacitors) and with bcs capacitors alone (ss_cbcs, wcs resistors) shows that each takes part of it away.

| Probe | vcm from 400 to 600 ns | settling_error_pct |
|---|---|---|
| ss_hot, wcs resistors and capacitors | 0.250 to 0.414 V (from 300 ns) | 8.16 |
| ss_rbcs, bcs resistors | 0.141 to 0.489 V | 2.43 |
| ss_cbcs, bcs capacitors | 0.198 to 0.399 V | 1.67 |
| ss_bcs, both bcs | 0.092 to 0.538 V | 54.96 |

The resistors (the bias cell's R1 and the op-amps' rppd resistors) and the MIM capacitors (the ladder's and vcm's decoupling among them) each weaken the damping, and together leave it ringing through the hold. Which device in each sets the mode's damping was not found. The next runs to make are the probe with vcm's decoupling doubled, and with the bias cell's current held at its ss_hot value.

## State

Not mended. The misses stand in the crossings page and in `signoff/pending` under crossings_ladder and crossings_filter.
