# A bias that never starts met the settling row

## What was seen

bias_startup timed each output against its own final current. A bias that stays off is settled to within 1 % of its own zero at once, so the row could read a dead bias as a fast start. Only a guard on the final current's range stood in the way.

## Fix

The bench now runs a fourth copy of the bias, with supply and en settled from the start and its operating point held on the started branch by `.ic` on ngate. Every case is timed against the same output of that copy at the end of the run. An output whose final current misses that reference by 1 % counts as never started and reads 1 s. `bias_settle_us` is the time from en at 50 % to the last output within 1 % of the reference, and `startup_us` keeps its meaning as the worst of the three cases.

A copy of the bias with its core transistor removed, run in a scratch deck, read 1e6 us for both figures. A copy without the kick transistor still started, through leakage, and read 9.7 us.

You get these figures from `signoff sim` of bias_startup.

| Corner | Started current | bias_settle_us | startup_us |
|---|---|---|---|
| tt | 20.17 uA | 0.047 | 0.047 |
| ss_hot | 22.87 uA | 0.028 | 0.028 |
| ss_cold | 12.20 uA | 0.064 | 0.064 |
| ff_cold | 19.76 uA | 0.047 | 0.047 |
