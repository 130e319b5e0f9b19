# Crossings

| Block | Bench | Crossing | Row or figure | Figure | Pass or miss | Run |
|---|---|---|---|---|---|---|
| clkgen | clkgen_edges | ss_bcs | clock_window | 11.0929 ns (at least 11) at ss_bcs | pass | `signoff sim build/crossings/ss_bcs.toml clkgen_edges --corner ss_bcs --samples 0`, 2026-12-23 |
| clkgen | clkgen_edges | ss_bcs | clock_clear_gap | 0.112181 ns (at least 0) at ss_bcs | pass | `signoff sim build/crossings/ss_bcs.toml clkgen_edges --corner ss_bcs --samples 0`, 2026-12-23 |
| sawladder | filter_impulse | ss_bcs | f3db_mhz | not run | not measured | `signoff sim build/crossings/ss_bcs.toml filter_impulse --corner ss_bcs --samples 0` |
| sawladder | filter_impulse | ff_wcs | f3db_mhz | not finished | not measured | `signoff sim build/crossings/ff_wcs.toml filter_impulse --corner ff_wcs --samples 0`, commit 8a4dd20, 2026-12-24 |
