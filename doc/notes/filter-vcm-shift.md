# Common-mode reference: DC shift

## What was seen

The vcm pin sits 30 mV above the 0.3 V reference that feeds it through 1 kohm, so about 30 uA flows from the filter into the ADC's reference. The specification allows 3 mV, 3 uA across the 1 kohm. The table gives filter_impulse's deck run to 1.3 us on a scratch copy, averaged from 1 us to 1.29 us, every figure against the reference source. The design review (Review of the landed filter, L2) read 29.4 mV at tt from the full record with the earlier one-phase ADC load.

| Run | vcm's shift | Output common mode | Output common mode against the vcm pin |
|---|---|---|---|
| tt, as drawn | 30.5 mV | 55.1 mV | 24.6 mV |
| ss_cold, as drawn | 33.7 mV | 62.1 mV | 28.4 mV |
| tt, cmfb's target 24.6 mV lower (a test of the cause only) | 18.2 mV | 27.0 mV | 8.9 mV |
| tt, with the dummies and the NMOS decoupling of the note on vcm's ripple | 11.6 mV | 40.8 mV | 29.2 mV |
| ff_cold, the same | 4.6 mV | 36.8 mV | 32.2 mV |
| ss_cold, the same | 22.1 mV | 52.3 mV | 30.2 mV |

## Cause

Two currents into vcm add up.

- The op-amps hold their outputs 25 to 28 mV above the vcm pin, the offset that the note on the op-amp's output common mode traces to cm1 and cm2. Every switched branch's bottom plate moves between an op-amp output and vcm once a phase, so each phase carries part of that offset's charge into vcm. Lowering cmfb's target by an ideal 24.6 mV in a scratch copy took the outputs to 8.9 mV above the pin and the shift from 30.5 to 18.2 mV.
- The switches on vcm drop and take back their charge at every edge (the note on vcm's ripple), and with a 75 mV dip on vcm the charge taken back is not what was dropped. The dummies and the decoupling that cut the ripple took the shift from 30.5 to 11.6 mV at tt, while the outputs' offset against the pin grew from 24.6 to 29.2 mV.

vcm then rises across the reference's 1 kohm, and the output common mode, which cmfb holds to the pin, rises with it, so the offset against the reference is the sum of the two.

## Fix, not yet made

What is left after the ripple's fix follows the op-amp's output offset, so it is mended with the op-amp's redesign, which must bring that offset to a few millivolts at every corner, against the 30 mV that the op-amp's own plan allows today. Until the op-amp is redrawn the row on vcm's DC shift stays unmet with its figure.

## Effect on the switches

The shift and the offset lift every level that the switches pass, and at ss_cold the gates reach only 1.08 V. A copy of switch_time at the levels that the whole filter shows at ss_cold gives 1.170 ns of sampling time constant there against 0.6 ns. The note on slow switches at ss_cold gives its figures at every corner, and `signoff/pending` lists the miss as switch_time_filter_levels until the op-amp's offset is mended.
