# Clock generator: sampling edges 35 ps short of half a period

## What was seen

clock_skew's 30 samples at tt gave a skew of -35.0 ps on average, with a sigma of 5.92 ps. Every sample lay between -48.0 and -23.2 ps, so the spacing of the sampling edges was short by a fixed amount that mismatch only spread. The plan holds the systematic skew to 10 ps.

## Cause

p1's gate took clk through two inverters and p2's gate through one. p1 therefore fell one inverter delay later after clk's fall than p2 after clk's rise. The rest of the two paths (gate, taper, driver) is the same.

## Fix

clk now drives one input inverter, and its output `split` feeds both sides of a splitter. The phase 1 side is an inverter (MN2, MP2, 1 um and 2 um) that restores clk's polarity, and the phase 2 side is a pass gate held on (MN5, MP5, 0.9 um and 1.8 um) whose delay into the phase 2 gate equals the inverter's. Each gate input therefore sees one stage after `split`.

A pass gate fed from clk itself also matched at 0.2 ns edges (0.65 um and 1.3 um, -0.6 ps). It passes clk's own slew to the phase 2 gate, though, so its skew moved to -20.3 ps with 0.5 ns edges. With the input inverter in front, both sides start from an edge drawn on chip, and the skew moves to 10.7 ps. The table gives the nominal skew of each circuit, from scratch copies of clock_skew with the mismatch models left out.

| Case | Two inverters against one | Pass gate on clk | Input inverter, then inverter against pass gate |
|---|---|---|---|
| tt, 0.2 ns edges | -34.1 ps | -0.6 ps | -0.7 ps |
| tt, 0.1 ns edges | not run | -0.2 ps | -1.7 ps |
| tt, 0.5 ns edges | -19.3 ps | -20.3 ps | 10.7 ps |
| ss_hot | -54.7 ps | -0.4 ps | 0.8 ps |
| ss_cold | not measured, the scratch run found no operating point | -3.6 ps | 1.3 ps |
| ff_cold | -17.1 ps | -2.8 ps | 5.5 ps |

## Results

You get these figures from `signoff sim signoff/sawladder.toml clock_skew --corner tt` (30 samples, seeds 1 to 30) and `signoff sim signoff/sawladder.toml clkgen_edges --corner CORNER`. The means were taken from the samples' run logs. The row clock_skew_mean holds the mean of the same 30 samples within 10 ps (statistic mean, at least -10 and at most 10). A scratch copy of the configuration with that row judged -2.581 ps, met.

| Figure | Before | After |
|---|---|---|
| clock_skew_ps, mean | -35.02 ps | -2.58 ps |
| clock_skew_ps, sigma | 5.92 ps | 5.78 ps |
| clock_skew_ps, range | -47.99 to -23.22 ps | -9.14 to 11.57 ps |
| delayed_skew_ps, mean | -35.42 ps | -3.50 ps |
| delayed_skew_ps, sigma | 6.70 ps | 6.72 ps |

| Corner | Window before | Window after | Clear gap before | Clear gap after |
|---|---|---|---|---|
| tt | 11.337 ns | 11.304 ns | 0.052 ns | 0.052 ns |
| ss_hot | 11.106 ns | 11.050 ns | 0.085 ns | 0.085 ns |
| ss_cold | 11.125 ns | 11.069 ns | 0.104 ns | 0.105 ns |
| ff_cold | 11.465 ns | 11.442 ns | 0.028 ns | 0.029 ns |

The before figures at tt are from clkgen_edges, and those at the other corners from scratch copies of its deck on the earlier netlist. The window of the short phase at 47 % duty lost 23 to 56 ps, because the earlier unequal paths gave phase 1, which is the short phase at 47 % duty, one inverter delay more. At 53 % duty phase 2 is short, and the earlier circuit had the opposite bias. Scratch copies of clkgen_edges at 53 % duty gave a window of 10.997 ns at ss_hot before, below 11 ns, and 11.045 ns after. At tt they gave 11.269 and 11.298 ns.

clkgen's power at tt is 0.998 mW, as before.
