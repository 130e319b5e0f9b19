## Misses and their state

No miss on this page is mended. Each stays in `signoff/pending` under a key with no colon, crossings_filter for the whole filter, crossings_ladder for ladder_settling and crossings_clock for clkgen_edges.

Some rows are judged here outside their own corners, since `--corner` puts the crossing in place of each row's corners. function_tt is a tt row whose figure is f3db's. atten_1p3fc is a stretch row that gates nothing and already misses at ss_hot and ss_cold. vcm_shift misses at every CI corner too and stands in `signoff/pending` as sawladder:spec:vcm_shift, so its figures here add no new miss.

### The whole filter at ss_bcs

At ss_bcs (ss transistors, bcs passives, 1.08 V, 125 C) filter_impulse misses f3db with 9.773 MHz, atten_1p25fc with 29.43 dB, ripple with 0.764 dB, stopband_floor with 28.61 dB, model_f3db with 1.70 % and vcm_ripple with 88.5 mV. Its notches sit at 11.31 and 21.42 MHz against the synthesis's 12.7 and 17.1 MHz. ss_hot differs from ss_bcs only in its wcs passives, and the CI run of commit 2421213 gave there 9.971 MHz, 0.404 dB of ripple, a stopband floor of 31.26 dB and 7.947 mV of vcm ripple, all met. The cause is not found. ladder_settling at ss_bcs shows the network's common mode ringing with vcm at a period of about 150 ns, which the bcs resistors and the bcs capacitors each damp less than the wcs ones. The note on the network's common mode at ss_bcs gives the probe runs.

### The whole filter at ff_wcs

At ff_wcs vcm_ripple reads 10.43 mV against 10 mV. Every other row but vcm_shift is met.

### The ladder at the corner crossings

ladder_settling misses coupled_settling at every corner crossing: 1.617 % at ff_hot_low, 54.96 % at ss_bcs and 1.812 % at ff_wcs. The row is planned at ss_hot alone, where it misses too (sawladder:spec:coupled_settling), and the op-amps' loop speed sets it at ff_hot_low and ff_wcs as there. ss_bcs adds the ringing above.

### The clock

clkgen_edges meets clock_window and clock_clear_gap at all five crossings with the filter's switch load, so its rows from the earlier clkgen are replaced.

### The duty crossings

filter_impulse at duty47 and duty53 meets every row but vcm_shift, which misses at tt as well. Each record was read at its phases' ends.

### Runs that did not finish

A row marked not finished or not run above had no finished run when this page was written. filter_thd was started at ff_hot_low, ss_bcs and ff_wcs and had not finished, and was not started at duty47 and duty53. bias_startup, opamp_loop, opamp_rails and switch_time were not run on commit 8a4dd20, and their rows under Earlier runs come from the earlier design.
