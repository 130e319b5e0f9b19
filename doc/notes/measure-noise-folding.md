# Noise folding had no test of its own

## What was seen

filter_noise took ngspice's onoise_total of each op-amp's frozen network as a variance and used it as white noise over 0 to 40 MHz. No test checked that step, so a factor of 2 in the folded density, or a spectrum cut short, would have passed.

## Fix

The step is now `noise::fold` in the noise measurement. It integrates the run's onoise_spectrum (V/sqrt(Hz)) by trapezoids and spreads that variance flat over 0 to fs/2. It fails on a spectrum that stops below fs/2, on one that has not fallen off at its last point (tail over 1 % of the variance), and on an unparsed point. The bench writes each spectrum with wrdata and fails if the folded variance differs from ngspice's own total by more than 2 %.

| Test | Source | Known answer |
|---|---|---|
| fold-one-pole | S0 = 1e-16 V2/Hz through a 200 MHz pole | S0 pi fp/2, flat over 40 MHz, within 0.5 % and 1 % |
| fold-in-band | the same | a quarter of it in 0 to 10 MHz |
| fold-narrow | a 1 MHz pole | its whole variance, nothing lost by folding |
| fold-order | poles at 100 and 200 MHz | density ratio 2 either way round |
| fold-flat-top, fold-short, fold-garbled | a cut or garbled spectrum | an error |

You get these figures from `signoff sim` of filter_noise at tt. The trapezoid sum reads 0.2 % above ngspice's total, and the tail above 20 GHz is under 0.1 % of the variance.

| Integrator | Whole-band noise | Folded density |
|---|---|---|
| I1 | 352.8 uV rms | 55.8 nV/sqrt(Hz) |
| I2 | 330.3 uV rms | 52.2 nV/sqrt(Hz) |
| I3 | 322.7 uV rms | 51.0 nV/sqrt(Hz) |
| I4 | 337.1 uV rms | 53.3 nV/sqrt(Hz) |
| I5 | 349.3 uV rms | 55.2 nV/sqrt(Hz) |

snr_db is 50.66 dB at tt, against 50.67 dB with ngspice's total. The other corners were not rerun.
