# Clock: clkgen_edges judged under a stand-in load

## What was seen

clkgen_edges loaded every phase with a 3 pF MIM. Once the ladder's switches were lengthened to 0.25 um, their gate area on each delayed phase came to about 6 pF, so the settling window of 11 ns, met with 11.05 ns at ss_hot, was not judged under the load that the filter puts on the generator.

## Cause

The MIM was a first estimate made before the switches were sized. A gate's charge is not its area times the supply, because the channel of a switch at vcm only forms once the gate passes vcm plus its threshold.

## Fix

The bench now drives the filter's own switch devices from every phase: 40 nsw and the five cmfb's 80 small switches on each early phase, 64 nsw on each delayed phase, their channels at vcm, and 1 pF of MIM a phase for the clock wires of a ladder that is not drawn yet. The counts come from the ladder's and cmfb's netlists. `signoff sim signoff/sawladder.toml clkgen_edges` at each corner gives

| Corner | window_min_ns | clear_min_ns | edge_max_ns | power_mw |
|---|---|---|---|---|
| tt | 11.337 | 0.052 | 0.128 | 0.987 |
| ss_hot | 11.106 | 0.085 | 0.186 | 0.768 |
| ss_cold | 11.125 | 0.105 | 0.159 | 0.751 |
| ff_cold | 11.465 | 0.029 | 0.091 | 1.258 |

against 11.315, 11.049, 11.067 and 11.461 ns of window with the 3 pF MIM. The switching charge of the real gates is below that of 3 pF at the slow corners, so the window holds. The wire's 1 pF is an estimate until the ladder is drawn.

## vcm's dummy switches

vcm's compensation later hung four inverters on the phases (126 um of gate on each early phase and 189 um on each delayed one), which the bench did not carry. clkgen_edges and clock_skew now include the ladder's own `vcm_compensation` with its channels at 0.3 V. `signoff sim` of clkgen_edges at each corner on 2026-12-24 gives

| Corner | window_min_ns | clear_min_ns | Before, window | Before, clear |
|---|---|---|---|---|
| tt | 11.294 | 0.044 | 11.304 | 0.052 |
| ss_hot | 11.036 | 0.072 | 11.050 | 0.085 |
| ss_cold | 11.055 | 0.094 | 11.069 | 0.105 |
| ff_cold | 11.436 | 0.022 | 11.442 | 0.029 |

where before is the CI run of 1e4fcd7. clock_skew at tt over its 30 samples gives 5.773 ps of sigma and a mean of -2.586 ps, against 5.778 and -2.581 ps. Both rows hold, with 36 ps of window to spare at ss_hot and 22 ps of clear gap at ff_cold.

With the compensation in clock_skew's circuit, the phases deck that the whole-filter benches and make sweep build from it found no operating point at ss_cold (gmin and source stepping failed, trouble at clk), and its switch and sampler went unread. clkgen's cross-coupled gates hold two states, and the extra inverters on every phase left Newton without one. A nodeset of the state that clk low gives (p1 and p1d low, p2 and p2d at vdd) finds it, and the windows come out as they did without the guess (11.813 and 11.806 ns at ss_cold).
