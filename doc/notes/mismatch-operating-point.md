# Mismatch: opamp_loop's samples spent their time finding the operating point

## What was seen

opamp_loop holds the op-amps of the five integrators, each with its cmfb, in transfer and in reset, 20 in all. Its nominal deck at tt ran in 22 CPU s, but each of its mismatch samples took about 400 to 500 CPU s, so the 30 samples of loop_dm_mismatch, loop_cm_mismatch and output_cm_mismatch were the largest cost in CI after filter_thd (CI: the whole-filter configuration takes longer than CI allows, section Cause).

`rusage all` after the `op` of sample 24 gave these counts.

| Run of sample 24 | Newton iterations | Analysis CPU s | Matrix load CPU s |
|---|---|---|---|
| `op`, before the fix | 2759 | 183 | 177 |
| `op`, after the fix | 7 | 2 | |

Plain Newton failed, then dynamic and true gmin stepping failed, and source stepping found the operating point. The deck pays this three times, because each `ac` computes its operating point again, once before and once after the `reset` between the two injection runs. The operating points were nearly all of a sample's time (499 CPU s for the whole deck of sample 24).

## Cause

The deck guessed only twelve signal nodes of each integrator (summing nodes, outputs, the first stage's outputs and the control nodes). The op-amp's bias chain, tail, cascode nodes and compensation nodes and the plates of cmfb's capacitors started at 0 V. From that start the nominal deck's Newton converged in 29 iterations. A mismatch sample's did not converge in the default 100 iterations, nor in 500 with `.option itl1=500`, and the rppd models warned of terminal voltages beyond their vmax, so the iteration swung far outside the supplies. The answer itself was close by. Sample 24's operating point lies within 26 mV of the nominal one at every node.

## Fix

The integrator now guesses every node of its op-amp and cmfb, and vcm, ib and the two control targets, at the nominal tt operating point, with cmfb's plates at the levels that its p1 switches give. The guesses only start Newton's iteration, so the operating point found is still the circuit's own. Guessing the op-amp's nodes alone brought sample 24 to 11 iterations, cmfb's alone to 30, and both to 7. Raising itl1 did not help and was left out. No gmin or source stepping options were needed.

CPU time, from `/usr/bin/time` on 2026-12-23 with no more than two simulations running.

| Run | Before (CPU s) | After (CPU s) |
|---|---|---|
| `signoff sim signoff/sawladder.toml opamp_loop --corner tt` | 21.7 | 17.2 |
| the same with `--samples 2 -j 2`, nominal and samples 1 and 2 | 836 | 60 |
| sample 24 alone, its own deck by `ngspice -b` | 499 | 16 |
| the same with `--samples 30 -j 2`, nominal and 30 samples | not run | 588 |
| ss_cold nominal deck, before by `ngspice -b` on signoff's deck with the new guesses taken out | 98.5 | 77.7 |

A sample now takes about 20 CPU s, and the 30 samples with the nominal run about 10 CPU minutes against the 276 measured before. At ss_cold the guesses are tt's, so that corner's three operating points still take dynamic gmin stepping, as they did before. ss_hot and ff_cold were not run.

The figures did not move beyond Newton's tolerance (reltol 1e-4 of 0.35 V is 35 uV). Over all 99 figures that the deck prints, the largest change was 0.0003 deg and 0.0011 mV at tt nominal, and 0.001 deg and 0.017 mV in the samples.

| Run | pm_dm_deg before | after | pm_cm_deg before | after | output_cm_offset_mv before | after |
|---|---|---|---|---|---|---|
| tt nominal | 67.0479 | 67.0476 | 93.595 | 93.595 | 31.4575 | 31.4586 |
| sample 1 | 67.8223 | 67.8224 | 93.1757 | 93.1757 | 34.812 | 34.8111 |
| sample 2 | 65.9947 | 65.9947 | 93.3433 | 93.3433 | 34.1526 | 34.151 |
| sample 24 | 67.824 | 67.8241 | 93.4834 | 93.4834 | 51.105 | 51.1218 |
| ss_cold nominal | 69.7227 | 69.7226 | 81.1358 | 81.1358 | 44.2837 | 44.2837 |

In the 30-sample run after the fix, no sample needed gmin or source stepping, and sample 24 still gave the worst output common mode, 51.12 mV.

## Phase wrap found beside it

The 30 samples also showed 138 of 300 differential margins about 360 deg high, such as `i3_r_pm_deg = 424.3` for a margin of 64.3 deg, because the unwrapped phase can start a turn away at 10 kHz and `pm = 180 + phu` did not wrap it. Those copies were skipped by the worst-case pick, so pm_dm_deg over the samples read 65.99 deg against a true 64.3 deg in sample 26, I3 in reset. opamp_loop and core_loop now wrap the margin into one turn, and read a margin that can't be measured as -1000 deg in place of the previous copy's. tests/opamp_loop.test and tests/core_loop.test run both benches' arithmetic on loops of known margin, one of them with its phase a turn away.
