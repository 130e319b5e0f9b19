# CI: the whole-filter configuration takes longer than CI allows

## What was seen

The sign-off run of `signoff/sawladder.toml` on 2026-12-23 took about 160 minutes on 8 cores, against the 30 minutes that CI aims at and the two hours it allows. The table gives each bench's CPU minutes, read from every ngspice process with `ps` every 5 s while the run went on. Up to 13 simulations shared the 8 cores for its first hour, because the crossings and a ripple trial ran beside it.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| filter_thd | 112.8 | 115.4 | 128.8 | 124.4 |
| filter_impulse | 43.2 | 43.1 | 48.3 | 47.0 |
| opamp_loop | 276.4 | 1.6 | 2.1 | 1.5 |
| clock_skew | 16.8 |  |  |  |
| ladder_settling |  | 7.7 |  |  |

opamp_loop at tt and clock_skew include their 30 samples. The other benches take under 3 CPU minutes at each corner, as the README's table shows.

## Cause

Three costs add up.

| Cost | CPU minutes | Why |
|---|---|---|
| filter_thd at four corners | 481 | each run is two whole-filter transients of 3.8 us, the 0.6 Vpp tone and the 0.06 Vpp tone that its gain is held against |
| opamp_loop's 30 mismatch samples | 276, with the nominal tt run | each sample takes about 10 CPU minutes against 1.5 for the nominal deck, because a sample's operating point of the deck's 20 op-amps needed gmin and source stepping, which the nominal deck at tt did not |
| filter_impulse at four corners | 182 | one whole-filter transient of 3.4 us each |

A whole-filter transient is 19000 Newton iterations for each 0.3 us, and the drawn core's 335 extracted transistors add 21 % a time point against its schematic (see the note on the filter's CPU time). filter_thd is the longest single run, so even on unlimited cores CI would take as long as one filter_thd.

## Fix

Four changes went in, each measured on its own bench at tt.

| Change | Run | Before | After |
|---|---|---|---|
| opamp_loop guesses every op-amp and cmfb node at its tt value (see the note on the mismatch samples' operating point) | `signoff sim signoff/sawladder.toml opamp_loop --corner tt --samples 30 -j 2` | about 400 CPU s a sample | about 20 CPU s a sample, 588 CPU s for all 30 |
| intcore's extracted netlist with its fingers merged, written by layout/extract.tcl (see the note on merged fingers) | `signoff sim signoff/intcore.toml core_loop --corner tt` | 335 to 359 CPU s | 17 to 19 CPU s |
| filter_thd's small tone stops after one tone period of record, at 2.9 us | a copy of filter_thd at tt | 3.8 us | 2.9 us of transient, gain error -0.0166 dB against -0.017 |
| filter_thd's maximum step is 200 ps | two copies of filter_thd at tt, run side by side | 60 minutes for the full-scale tone at 100 ps | 52 minutes, THD -58.528 against -58.523 dBc, output common mode 22.512 against 22.525 mV |

The copy with both filter_thd changes took 86.6 CPU minutes at tt with the per-finger core, against 112.8 before. The whole filter with the merged core was not timed. One sign-off run of the whole filter still takes well over the 30 minutes that CI aims at, so `signoff/pending` keeps run_time.

## After the ADC's load on both phases

The `.ci/run` of 1e4fcd7 on 2026-12-24 took 105.4 minutes on 8 cores, 84.9 of them for the specification's rows. filter_thd ran 60 to 68 minutes a corner and filter_impulse 38 to 42, about twice as long as in the run of 33c72e8, although model_match, which ran the whole filter's impulse and tone a second time, is gone. The same netlists took as long in `signoff sim` runs of one bench at a time on a busy machine. Three things changed in the whole filter between the two runs: a second sampler per side switching on the other phase, vcm's dummy switches with their inverters, and the 40800 um NMOS that decouples vcm. Which of them costs the time was not measured, and each is a short `signoff sim` of filter_impulse at tt with one of them taken out of a scratch copy.
