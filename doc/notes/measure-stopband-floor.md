# A notch at 1.25 fc hid the stopband floor

## What was seen

The attenuation row reads the response at 12.5 MHz alone. An elliptic stopband has a notch near there, so a deep point at 12.5 MHz can stand beside a floor that is far shallower.

## Fix

The impulse measurement now also prints `stopband_floor_db`, the least attenuation against the DC gain from 1.25 fc to fs/2 (12.5 to 40 MHz) on a 10 kHz grid. The tests use a notch placed exactly at 12.5 MHz behind known skirts, whose floors are worked in closed form.

| Test | Response | Floor |
|---|---|---|
| floor-notch-middle | notch times ((1 + z^-1)/2)^2 | 3.34 dB at 22.9 MHz, over 100 dB at 12.5 MHz |
| floor-deeper | notch times ((1 + z^-1)/2)^4 | 10.07 dB |
| floor-top | notch alone | -10.88 dB (a gain) at 40 MHz |
| floor-bottom | one pole | its attenuation at 12.5 MHz |

The post script was rerun on the impulse waveforms of the last whole-filter run at each corner. The floor is met at 30 dB or more everywhere, but it gives 10 to 17 dB less attenuation than the 1.25 fc figure.

| Corner | atten_1p25fc_db | stopband_floor_db |
|---|---|---|
| tt | 47.68 | 35.30 |
| ss_hot | 42.38 | 31.89 |
| ss_cold | 48.09 | 31.35 |
| ff_cold | 52.23 | 39.00 |
