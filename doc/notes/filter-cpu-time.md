# Whole filter: run time over its budget

## What was seen

The first filter_impulse run at tt took 44.6 CPU minutes for 3.92 us, against the plan's 8 minutes for one whole-filter run (review R14). A 0.1 us piece took 82 s.

## Cause

The run holds about 1240 PSP transistors: 448 in the sequencer's kit cells, 310 in the five op-amps and their cmfb, and 416 in the ladder's switches, because wide switches were built from parallel copies of a 4 um nsw. Each time point costs about 25 ms and the 50 ps maximum step forced about 30 time points per ns.

## First fix

nsw is now one 10 um device in four fingers, so a switch is one transistor or two, and the ladder has 198 transistors in its switches. The maximum step is 100 ps, the sparse solver is KLU, and the record starts 0.1 us after ready instead of 0.6 us. The same run now takes 26.0 CPU minutes (filter_impulse at tt by `signoff sim`). It still misses 8 minutes, and that stands as a missed budget. The sequencer alone is a third of the devices and is simulated as kit cells on purpose.

## Where the time goes

ngspice's `rusage` on a 0.3 us piece of filter_impulse at tt shows that device evaluation is nearly all of it: 148 s of matrix load against 2 s of matrix solve, for 25933 Newton iterations on 8266 time points, of which 1674 were rejected. The cost of a run is therefore its number of Newton iterations, and you cut it only by taking fewer time points or fewer iterations a point.

CPU time on the shared machine is a poor ruler. The same 0.3 us deck took 130 s in one run and 167 s in another with the same 25933 iterations. The tables below give both, and the iteration count is the one to trust.

## Pieces of 0.3 us

Each piece is the filter_impulse deck stopped at 0.3 us, at tt. They rank settings only, since the start-up is not the running filter.

| Setting | CPU s | Newton iterations | Accepted points | Rejected points |
|---|---|---|---|---|
| now: `tran 25p .. 100p`, `gear reltol=1e-4 klu` | 130, 167 | 25933 | 6592 | 1674 |
| maximum step 50 ps | 175 | 31694 | 9288 | 1671 |
| maximum step 70 ps | 177 | 28411 | 7740 | 1659 |
| maximum step 200 ps | 140 | not counted | 5306 | not counted |
| maximum step 400 ps | 139 | not counted | 4701 | not counted |
| trtol=14 | 134 | 22058 | 5710 | 1249 |
| chgtol=1e-13 | 118 | 19000 | 4982 | 942 |
| reltol=3e-4 | 114 | not counted | 5301 | not counted |
| reltol=5e-4 | 93 | 17426 | 4849 | 911 |
| reltol=1e-3 | 94 | not counted | 4386 | not counted |

A shorter maximum step costs more. A longer one takes fewer points but no less time, because each longer step needs more iterations.

## Whole runs

Each whole run is filter_impulse at tt over 3.4 us, with the figures from `measure/impulse.tcl` on the same 192 samples. A setting is kept only if f3db moves by less than 0.005 MHz and the ripple and each attenuation by less than 0.02 dB. All five runs used one frozen copy of the netlists, so they differ only in the setting.

| Setting | CPU min | Newton iterations | Accepted points | f3db MHz | ripple dB | atten 1.25 fc dB | atten 1.3 fc dB | stopband floor dB | output CM V | Kept |
|---|---|---|---|---|---|---|---|---|---|---|
| now | 26.1 | not counted | 73887 | 9.87865 | 0.29539 | 47.6808 | 37.7554 | 35.3049 | 0.34517 | |
| chgtol=1e-13 | 16.3 | 194324 | 55120 | 9.87911 | 0.29508 | 47.6681 | 37.7539 | 35.3021 | 0.34461 | yes |
| chgtol=1e-13, maximum step 200 ps | 12.8 | 162528 | 39867 | 9.87864 | 0.29560 | 47.7025 | 37.7632 | 35.3084 | 0.34458 | no, atten 1.25 fc +0.022 dB |
| chgtol=1e-13, trtol=14 | 13.6 | 172836 | 50385 | 9.87930 | 0.29446 | 47.7427 | 37.7600 | 35.3048 | 0.34399 | no, atten 1.25 fc +0.062 dB |
| reltol=1e-3 | 13.7 | 159763 | 49431 | 9.87950 | 0.29510 | 47.7397 | 37.7707 | 35.3099 | 0.34347 | no, atten 1.25 fc +0.059 dB |

The attenuation at 1.25 fc sits beside a notch and is the figure that moves first. Its spread of 0.06 dB across these settings is the numerical error that the present tolerances already carry in that figure.

chgtol=1e-13 keeps every figure: f3db moves by 0.0005 MHz, the ripple by 0.0003 dB, the attenuations by 0.013 dB and 0.002 dB, the stopband floor by 0.003 dB and the output common mode by 0.6 mV. It takes 25 % fewer time points. ngspice bounds each step's charge error by reltol times the larger of the stored charge and chgtol, so a charge below 0.1 pC, which is every transistor charge and most of the ladder's capacitor units, is now allowed a truncation error of about 1e-17 C a step instead of 1e-18 C.

## Record length

The record and the start before it can't be shorter without moving the figures. Cut from 192 samples to 160, the impulse record already moves the attenuation at 1.25 fc by 0.028 dB, because the response's tail 2 us after the impulse still sums to only 85 dB below its DC gain, and the notch sees it. In filter_thd the tone's start-up transient is about 70 dB below the tone when the record begins at 2.6 us, and each 0.2 us earlier raises it by about 8 dB, which harmonics at -55 dBc would feel.

## Fix

The fixture's option line is now `.option method=gear reltol=1e-4 chgtol=1e-13 klu`, for both filter_impulse and filter_thd. It went in once the drawn core was in I3, when one filter_impulse run under the old setting passed 59 CPU minutes without ending on a machine running 13 simulations. At tt, filter_impulse under the new setting gives f3db 9.8176 MHz, ripple 0.4744 dB and 50.11 dB at 1.25 fc, against 9.817 MHz, 0.475 dB and 50.08 dB from an earlier `signoff sim` of the same circuit under the old setting. filter_thd was not compared against the old setting, and its figures in the README are under the new one.

## With the drawn core

A 0.3 us piece of filter_impulse at tt took 19257 Newton iterations and 332 CPU s with the extracted core in I3, against 19199 iterations and 273 CPU s with intcore's schematic, both under chgtol=1e-13 and on the same loaded machine. The extraction adds 21 % a time point, from its 335 transistors (each finger is one device) against the schematic's multi-finger devices. The same 19000 iterations took 118 CPU s on a quieter machine in the table above, so load on the shared machine costs more than the extraction does.

## How to repeat

The scratch decks are copies of filter_impulse whose only change is the option line or the tran line. Each was run as

    /usr/bin/time -f "%U" signoff sim work/runtime.toml NAME --corner tt

with `rusage totiter accept rejected trantime loadtime` after the tran line for the iteration counts.
