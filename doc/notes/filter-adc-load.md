# Whole filter: the ADC's load on one phase

## What was seen

Every whole-filter bench loaded the output with one 1 pF sampler per side, gated by clk. It connected a cleared capacitor to the output at clk's rise, about 0.3 ns before phase 2's summing-side switches opened, so I5's phase-2 termination twin, I4's d54 twin b and cmfb's set b sampled an output about 18 % short. Against the synthesis's H(z) the transistor filter had 5 % more DC gain, a corner 1.8 % low, more than twice the prototype's ripple and a linear image at 40 MHz less the tone of -53 dBc with no mismatch. The model, which held neither the load nor the two phases, could not follow it.

## Fix

The ADC samples the output on both phases. sawladder brings out s1 and s2, buffered copies of p1d and p2d, and `benches/filter_fixture.spice` loads each output side with two 1 pF samplers. Each connects while its own phase's s is high and is cleared to the reference while the other phase's s is high, so both phases see the same kick, and it lands at the start of a transfer.

## Figures

The synthesis's H(z) gives a DC sum of 0.3000 for the 0.3 V impulse, 10.00 MHz, 0.20 dB of ripple and notches at 12.7 and 17.1 MHz. Before is the CI run of 33c72e8 with the one-phase load, where the design review's reading supplied the DC sum and notches at tt. After is `signoff sim` of filter_impulse at each corner on 2026-12-24 with the load on both phases, clkgen's matched paths and vcm's dummies and decoupling.

| Corner | DC sum | -3 dB | Ripple | First notch | Second notch |
|---|---|---|---|---|---|
| tt, before | 0.3152 | 9.818 MHz | 0.474 dB | 12.4 MHz | 18.2 MHz, 47 dB |
| tt, after | 0.2995 | 9.945 MHz | 0.240 dB | 12.37 MHz, 76.5 dB | 18.23 MHz, 46.1 dB |
| ss_hot, before | | 9.869 MHz | 0.284 dB | | |
| ss_hot, after | 0.3000 | 9.971 MHz | 0.404 dB | 12.25 MHz, 36.3 dB | 21.02 MHz, 43.4 dB |
| ss_cold, before | | 9.802 MHz | 0.508 dB | | |
| ss_cold, after | 0.3004 | 9.913 MHz | 0.312 dB | 12.13 MHz, 38.9 dB | 21.07 MHz, 42.0 dB |
| ff_cold, before | | 9.817 MHz | 0.568 dB | | |
| ff_cold, after | 0.2992 | 9.957 MHz | 0.214 dB | 12.60 MHz, 65.3 dB | 17.34 MHz, 53.7 dB |

The load closes the ripple at ss_cold and ff_cold, widens the corner's margin at ss_cold from 0.002 MHz to 0.11 MHz, and brings the model's corner within 0.80 % of the transistors' at every corner (model_f3db, see the note on the model's corner). filter_thd at tt gave -84.9 dBc of THD against -58.5 dBc and its line at 40 MHz less the tone at -97.6 dBc against -53.0 dBc, so the image with no mismatch is gone (row image_no_mismatch) and the kick was also the filter's main distortion.

## What it leaves

The corner still sits 0.3 to 0.9 % under 10.00 MHz, and the notches do not come back. The first notch lies 0.1 to 0.6 MHz low. The second moves up to 17.3 MHz at ff_cold, 18.2 MHz at tt and about 21 MHz at both slow corners, where it fills to 42 to 43 dB, and the slow corners' first notch fills to 36 to 39 dB. That leaves the stopband floor near 31 dB at both slow corners against 30 dB, and the stretch row at 1.3 fc unmet there. The design review's trial with every op-amp replaced by an ideal macro brought the notches back to 12.67 and 17.13 MHz, so the op-amps move them, and they move most where the op-amps are slowest.

A substitution on the whole filter at tt was started to find which property of the op-amp moves them, with a macro given first the real op-amp's DC gain, then its gain-bandwidth and second pole, then its slew rate. The macro runs had not finished after more than 60 CPU minutes each, several times a transistor run, and were stopped so that the sign-off runs could have the cores, so no figure came from them. The review's trial put the drawn core's part of the corner at 0.37 % at tt. On the same deck as the CI run the schematic core gives 9.946 MHz against 9.945 MHz, so the drawn core does not lower the corner (the note on the drawn core and the filter's corner).
