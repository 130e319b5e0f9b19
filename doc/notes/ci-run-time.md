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

## Fix, not yet made

Cut the mismatch samples to the integrator that matters for each row, in a deck of its own, which should bring each sample near the nominal deck's 1.5 minutes. Merge the extracted core's fingers into multi-finger devices in a netlist of the project's own, which `signoff` accepts in place of Magic's where it matches the schematic. Shorten the small tone's transient to a one-period record. None of these was run, so CI stands over its budget and `signoff/pending` lists it under run_time.
