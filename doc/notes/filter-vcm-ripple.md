# Common-mode reference ripple

## What was seen

The ADC's reference feeds vcm through 1 kohm, and the ADC shares it, so the specification holds vcm's ripple to 10 mV peak to peak. With 19 pF of MIM on vcm, the design review (Review of the landed filter, L2) read 90.7 mV peak to peak from filter_impulse at tt, three times what this note used to say. The runs below are filter_impulse's deck, with the ADC's load on both phases, on a scratch copy of the netlist run with ngspice on 2026-12-24, stopped at 1.3 us, with the ripple and the shift read from 1 us to 1.29 us. Every figure is against the 0.3 V reference source.

Folded over the last six clock periods at tt, vcm sits 29 mV above the reference through each phase and moves only at the edges.

| Time after p1 falls | vcm against the reference |
|---|---|
| 0.1 ns before | 29.4 mV |
| 0.2 ns (p1d has fallen) | -45.2 mV |
| 0.4 ns (p2 has risen) | -6.9 mV |
| 0.6 ns (p2d has risen) | 44.5 mV |
| 2 ns | 35.1 mV |
| 12.2 ns | 29.3 mV |

The edge from phase 2 to phase 1 looks the same. Nearly all of the ripple is a dip of 75 mV that lasts the 0.4 ns from the opening of one phase's switches to the closing of the other's, then an overshoot of 15 mV that decays through the reference's 1 kohm.

## Cause

The switches' charge. Each phase opens 50 nsw on vcm, 20 top-plate switches on the early phase and 30 bottom-plate switches on the delayed phase, each 20 um by 0.25 um. As they open they drop their channel and overlap charge into vcm, and the other phase's 50 close 0.29 ns (p2) and 0.41 ns (p2d) later and take it back. The switches are already split evenly between the two phases, so the charge cancels over the edge, but the non-overlap keeps the closing behind the opening. Lowering the output common mode by 24.6 mV in a scratch copy (cmfb's target moved down by an ideal source) left the ripple at 89.3 mV, so the output common mode's offset is not its source.

## Fix

Two parts, in the ladder and on the filter's vcm.

- Dummies. An NMOS of the switches' length with both ends on vcm, gated by the inverse of each phase from a local inverter, closes as that phase's switches open and opens as they close, so it takes their charge at the same edge. Their width is three quarters of the switches', 300 um for the early phase's 20 switches and 450 um for the delayed phase's 30. They add an estimated 0.4 mW of clock power at tt.
- Decoupling. An NMOS capacitor with its gate on vcm, 40800 um wide in 0.5 um fingers, adds about 200 pF at tt and 140 pF at ss_cold beside the 19 pF of MIM. Its gate is 20400 um2, about 43000 um2 with its diffusion and contacts, where the same capacitance in MIM would take about 130000 um2. Its gate leaks about 16 nA at tt.

## Trials

Each row is one run of the scratch deck, at tt unless named.

| Trial | vcm's ripple | vcm's shift | Output common mode | Kept |
|---|---|---|---|---|
| 19 pF of MIM, as drawn | 90.5 mV | 30.5 mV | 55.1 mV | |
| As drawn at ss_cold | 59.4 mV | 33.7 mV | 62.1 mV | |
| cmfb's target 24.6 mV lower, a test of the cause only | 89.3 mV | 18.2 mV | 27.0 mV | no |
| Dummies half as wide as the switches | 61.1 mV | 24.1 mV | 49.8 mV | no |
| Dummies three quarters as wide | 50.6 mV | 21.3 mV | 47.6 mV | no |
| Dummies three quarters as wide and 100 pF of NMOS | 12.6 mV | 13.8 mV | 42.5 mV | no |
| Dummies three quarters as wide and 200 pF of NMOS | 8.07 mV | 11.6 mV | 40.8 mV | yes |
| The same at ff_cold | 9.51 mV | 4.59 mV | 36.8 mV | yes |
| The same at ss_cold | 7.19 mV | 22.1 mV | 52.3 mV | yes |
| Dummies as wide as the switches and 200 pF of NMOS, at ff_cold | 8.64 mV | 4.14 mV | 36.3 mV | no, run at ff_cold only |

The dummies and the decoupling also lower vcm's DC shift, because the switches' charge carries a net current as well as the ripple. The note on vcm's DC shift gives the rest of it.

## Full records

`signoff sim` of filter_impulse on 2026-12-24 read vcm over its whole record, 1 us to 3.39 us, which holds the impulse's response as well as the steady clocking.

| Decoupling | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 200 pF of NMOS, kept | 8.59 mV | 7.95 mV | 7.26 mV | 9.98 mV |
| 300 pF of NMOS, not kept | 10.13 mV | 11.28 mV | 6.33 mV | 11.02 mV |

The 200 pF figures at ss_hot, ss_cold and ff_cold are from runs made before the 300 pF trial, and the one at tt from a run after it, all on the same netlists. Half as much decoupling again made the ripple larger at three corners, so the ripple left over the whole record is not the fast kick that more capacitance damps. What it is was not traced. The row on vcm's ripple is met with 0.02 mV to spare at ff_cold, which is too little for a design to rest on. The dip of about 5 mV at the opening edge remains at every corner, where the dummies close one inverter's delay after the switches open. Dummies driven from clkgen's predrive, one stage earlier, or as wide as the switches (0.9 mV more margin at ff_cold in a short run) are the next trials.
