# Clock skew

## The bench

clock_skew drives clkgen alone from an ideal 40 MHz clock at 50 % duty with 0.2 ns edges through 50 ohm. Each phase carries a MIM load for its gates and wire, counted from the ladder.

| Phase | Gates | Gate load | Wire | Load |
|---|---|---|---|---|
| p1, p2 | 30 nsw top plate switches and 80 cmfb switches | 0.77 pF | 0.15 pF | 0.92 pF |
| p1d, p2d | 64 nsw bottom plate switches | 0.76 pF | 0.15 pF | 0.91 pF |

An nsw gate takes 11.9 fF and a cmfb switch 5.2 fF of charge per volt at tt (a scratch deck stepping each gate from 0 to the supply with its channel at 0.3 V). The wire is 2 mm of Metal2 at 0.073 fF/um per phase, an estimate. The early phases' falling edges sample, so `clock_skew_ps` is the p1-fall to p2-fall spacing at half the supply, less 12.5 ns. `delayed_skew_ps` is the same for p1d and p2d.

## Results

You get these figures from `signoff sim work/CONFIG.toml clock_skew --corner tt --samples 30` (seeds 1 to 30).

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| clock_skew_ps | -34.95 ps | 5.86 ps | -47.61 ps |
| delayed_skew_ps | -35.30 ps | 6.55 ps | -47.63 ps |

The sigma holds the plan's 10 ps. With no seed the skew is -34.1 ps. This systematic part comes from the paths, not mismatch. p1 falls 0.375 ns after the clock's falling edge through six stages, and p2 falls 0.34 ns after its rising edge through five. The plan budgets skew as a sigma only. As an estimate, 35 ps of fixed skew would put an image of pi fin dt at 40 MHz - fin, -69 dBc at fc/3 and -59 dBc at 10 MHz, against the -50 dBc row.

## Matched paths

clkgen now splits clk through one inverter, then inverts it again for p1 and passes it through an always-on pass gate of equal delay for p2 (the note on clkgen's matched paths). `signoff sim signoff/sawladder.toml clock_skew --corner tt` on 2026-12-24 gave a mean of -2.58 ps and a sigma of 5.78 ps over the same 30 seeds, and the row clock_skew_mean holds the mean within 10 ps.
