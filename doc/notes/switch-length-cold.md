# Switches: slow at ss_cold at minimum length

## What was seen

The whole filter missed f3db and ripple at ss_cold (10.258 MHz, 1.237 dB) by more than at ss_hot, although its op-amp loops cross at 98 MHz there against 68 MHz at ss_hot. The bench switch_time runs the largest branch, e23 (2.2 pF), with its wide bottom switch and its top switch, gates driven to vdd. With nsw at 10 um by 0.13 um it printed these time constants.

| Corner | Sampling 0.45 V | Transfer |
|---|---|---|
| tt | 0.56 ns | 0.28 ns |
| ss_hot | 1.67 ns | 0.60 ns |
| ss_cold | 4.71 ns | 0.68 ns |

The plan budgets 0.6 ns at both ss corners. At ss_cold the sampling phase leaves 10 % of the step after 11 ns.

## Cause

At minimum length the slow, cold threshold with 0.45 V of source-bulk bias leaves the switch near weak inversion at 1.08 V. One 10 um nsw passing 0.45 V measured 1.35 kohm at ss_cold against 0.66 kohm at ss_hot and 0.25 kohm at tt. A longer channel has the lower threshold in this kit. At 0.25 um the same width gives 0.55 kohm at ss_cold and ss_hot alike.

## Fix

nsw is 20 um by 0.25 um in eight fingers, and the top switch's vcm side is two nsw wide like its summing side. switch_time then gives 0.53 ns (ss_cold) and 0.54 ns (ss_hot) while sampling and 0.26 ns and 0.37 ns in transfer. ladder_settling fell from 9.53 % to 6.27 % at ss_hot with this change alone, and the same deck gave 4.62 % at ss_cold, where no earlier figure was taken. The switches' gate area grows about 3.8 times, an estimated 0.9 mW of clock power at tt.

## After the fix

The sign-off run of 2026-12-23, with these switches and the drawn core in I3, gives f3db 9.802 MHz and ripple 0.508 dB at ss_cold, against 10.258 MHz and 1.237 dB before. f3db is met at every corner. The ripple still misses at ss_cold and ff_cold (see the note on the ripple at the corners). clkgen_edges still loads every phase with 3 pF of MIM, while the delayed phases now carry an estimated 6 pF of gates, so its clock window (11.05 ns or more) is not yet the window under the real load. The whole-filter benches drive the real switches from clkgen.

## At the levels the whole filter shows

switch_time drives its branch at the levels the design intends, vcm and the summing node at 0.30 V and a 0.45 V peak. The whole filter's own operating point sits higher, because the output common mode stands above vcm (see the notes on vcm's DC shift and on the op-amp's output common mode). A deck run to 1.3 us at ss_cold gave vcm 0.322 V, summing nodes up to 0.311 V and an output common mode of 0.352 V, so the full-scale peak reaches 0.502 V. `signoff sim` of switch_time on a copy of the deck at those levels gave these time constants.

| Corner | Sampling | Transfer |
|---|---|---|
| tt | 0.254 ns | 0.177 ns |
| ss_hot | 0.720 ns | 0.390 ns |
| ss_cold | 1.170 ns | 0.282 ns |
| ff_cold | 0.123 ns | 0.098 ns |

ss_hot ran at ss_cold's levels, since the whole filter's levels there were not taken. At ss_cold the sampling phase misses the 0.6 ns budget by a factor of two, although 11 ns still leaves under 1e-4 of the step. The row switch_time_constant keeps judging the intended levels, and this miss is listed in `signoff/pending` as switch_time_filter_levels. It closes when the output common mode sits at vcm, which the op-amp's redesign takes on.
