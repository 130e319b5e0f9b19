# Model: corner frequency above the transistors'

## What was seen

`signoff sim signoff/sawladder.toml model_match --corner tt` on 2026-12-23 gave these figures. The model ran with the op-amps characterised in their networks in the same command, and the whole filter ran the same impulse on transistors beside it.

| Figure | Model | Transistors |
|---|---|---|
| -3 dB frequency | 9.992 MHz | 9.818 MHz |
| f3db_error_pct | +1.78 % | |
| Ripple to 0.9 fc | 0.203 dB | 0.474 dB |
| Attenuation at 1.25 fc | 45.5 dB | 50.1 dB |
| Sum of the impulse response, for a 0.3 V impulse | 0.2993 | 0.3152 |

model_f3db allows 1 %. With ideal op-amps the model gives 10.000 MHz, so the op-amps' measured gain, bandwidth and second pole move it by only 0.08 % at tt. The response of each, read at the same frequencies from the same 192 samples, agrees within 0.03 dB up to 5 MHz. The transistors fall 0.40 dB below the model at 9 MHz, 1.64 dB at 10 MHz, and their first notch lies near 12.5 MHz where the model's lies near 13 MHz. The datasheet's response plot shows more than a shift. The transistors' passband sags by 0.45 dB near 9 MHz where the model's peaks, and their second notch, near 17 MHz in the model, is filled in to about -47 dB. The second notch comes from the bridging capacitors between I3 and I5, and I3 is the drawn core, so loss or a phase error on that coupling in the transistor filter is one lead.

`make sweep` on 2026-12-23 gave the model 9.883 MHz at ss_hot, where the op-amps have 62 dB of gain, against 9.869 MHz on transistors in the CI run of dd3fe08. The model meets the row there and misses it at the other three corners.

## Cause

Not found. A uniform shift of the response down in frequency is what integrating capacitors 2 % larger than their branches would give, and more DC gain with more ripple is what weaker terminations (t1 and t5) would give. The model takes every capacitor from the synthesis file, which ngspice's own cap_cmim matches within 1e-5, so the shift comes from something that the model leaves out. It leaves out the switches' resistance, the wire and plate parasitics, the charge that the cmfb's swapping capacitors draw from the outputs, and the slow settling tail that ladder_settling shows (6.5 % at ss_hot).

## Attempts

| Attempt | Model at tt | Run |
|---|---|---|
| 1. Op-amps as measured in their networks | 9.992 MHz, DC sum 0.2993 | the model_match run above |
| Probe: every op-amp's gain set to 1000, 500 and 300 | 9.964, 9.921 and 9.864 MHz, DC sum 0.2981, 0.2962 and 0.2938 | the model on copies of that run's parameter file |

| 2. The ADC's samplers on both phases, gated by s1 and s2 | 9.992 MHz against 9.945 MHz on transistors, +0.47 % | `signoff sim` of model_match at tt, 2026-12-24 |
| 3. The model given each phase's window, each branch's switch resistance and the sampler's charge | 9.987 MHz against 9.945 MHz, +0.42 % | `signoff sim` of filter_impulse at tt, 2026-12-24 |

The probe shows that lower gain can move the corner as far as the transistors' but takes the DC gain the other way, so the op-amps' gain alone is not the cause.

## Cause found

The cause was the benches' ADC load, not the model. The one-phase sampler, gated by clk, connected a cleared 1 pF to the output about 0.3 ns before phase 2's branches sampled it, so I5's phase-2 termination and I4's d54 twin sampled an output 18 % short. That raised the DC gain by 5 % and mapped the passband 2 % down. With the ADC's samplers on both phases, each connected by its own phase's s, the transistor filter's DC sum is 0.2995 against the synthesis's 0.3000 and its corner is 9.945 MHz at tt. The note on the ADC's load gives every corner. model_f3db now reads `filter_impulse.f3db_error_pct`, since filter_impulse runs the model beside its transistor impulse.
