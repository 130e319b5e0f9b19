# Whole filter: ripple over 0.5 dB at ss_cold and ff_cold

## What was seen

With the lengthened switches and the drawn core in I3, filter_impulse gives these figures in the sign-off run of 2026-12-23 (ripple from DC to 0.9 fc, against 0.5 dB).

| Corner | f3db | Ripple |
|---|---|---|
| tt | 9.818 MHz | 0.474 dB |
| ss_hot | 9.869 MHz | 0.284 dB |
| ss_cold | 9.802 MHz | 0.508 dB |
| ff_cold | 9.817 MHz | 0.568 dB |

The prototype's own ripple is 0.2 dB, and it loses 0.04 dB at 9 MHz.

## Cause

Not found. The ripple is measured from DC to 9 MHz, and the transistor filter's corner sits 1.3 to 2.0 % under the prototype's 10.00 MHz, so 9 MHz lies nearer the steep edge than in the prototype. That was the first guess, and the third attempt below tested it. Raising the corner by 1.2 % brought ss_cold under 0.5 dB but left ff_cold worse, so the corner explains part of the ripple at the slow corners and not the peak at ff_cold. ff_cold has the fastest op-amps and switches and still the most ripple, so incomplete settling is not the cause there either. The next thing to look at is the shape of the passband at ff_cold, where the peak lies and which integrator's loss or phase moves it.

## Attempts

| Attempt | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| nsw 10 um by 0.13 um, schematic core | 0.295 | 1.023 | 1.237 | 0.433 | `signoff run` before the switches were lengthened |
| 1. nsw 20 um by 0.25 um (see the note on slow switches at ss_cold) | 0.474 | 0.284 | 0.508 | 0.568 | `signoff run`, with attempt 2 |
| 2. The drawn array's fractional plate trimmed by the 42.4 fF of its wiring | | | | | raised f3db by 0.04 MHz at tt (`signoff sim`), included in the row above |
| 3. Integrating and bridging capacitors 1.2 % smaller, switched ones kept | | | 0.465 | 0.581 | `signoff sim` of filter_impulse at ss_cold and ff_cold on a scratch copy of the capacitor file and intcore |

Attempt 3 raised f3db to 9.930 MHz at ss_cold and 9.940 MHz at ff_cold. It cost attenuation at 1.25 fc at ff_cold (51.98 to 43.52 dB) and gained some at ss_cold (35.99 to 37.40 dB), and it missed the 36 dB stretch at 1.3 fc at ss_cold (33.38 dB). It was not kept, because the miss at ff_cold stays.

## State

ripple stays in `signoff/pending` with its best figures, 0.508 dB at ss_cold and 0.568 dB at ff_cold, and these three attempts.
