# Integrating array: p and n units did not share a centroid

## What was seen

The layout script said that the array's p and n units share one centroid. Its pattern put the 13 p whole units at a mean row of 1.385 and the 13 n whole units at 1.615, both at column 3, and the two fractional plates sat a full row apart in the middle column. Weighted by capacitance the sets were 0.26 of a pitch apart across the rows, 5.2 um at the 20 um pitch.

## Cause

The array has 28 places, 4 rows by 7 columns. With the fractional plates placed symmetrically about the array's centre (rows 1 and 2 of one column), the 26 whole units cover rows that add up to 39, an odd number, so no split into two sets of 13 gives both sets the same mean row.

## Fix

The fractional plates now sit in row 1, in columns 2 and 4, either side of the middle column. The 26 whole units then cover rows adding up to 40 and columns adding up to 78, which split evenly, and the pattern was chosen by a search of every split with equal centroids, three or four units of each set in every row and no column of one set, for the fewest side-by-side units of the same set.

| Row | Pattern |
|---|---|
| 0 | p n n p n n p |
| 1 | n p P p N p n |
| 2 | p n p n p n p |
| 3 | n p n p n p n |

| Figure | Before | After |
|---|---|---|
| p whole units, row and column | 1.385, 3.000 | 1.538, 3.000 |
| n whole units, row and column | 1.615, 3.000 | 1.538, 3.000 |
| p and n apart, weighted by capacitance | 0.26 pitch across the rows | 0.07 pitch along the row |

An exact match with the fractional plates counted is not possible on this grid, because the plates weigh 0.48 of a unit and can't share a place. `tests/layout.test` reads the pattern from the layout script itself, checks that the whole units' centroids are equal and that the weighted ones share a row and lie 0.07 of a pitch apart, and checks its centroid arithmetic on the earlier pattern (rows 1.385 and 1.615).

The planted fault of the core moves one p unit of the array onto the n nets, so its patch follows the new pattern. It now changes the first unit of the pattern's first row.

## Results

`make layout` redrew the core, and `signoff run signoff/intcore.toml` ended in SIGNOFF PASS on a scratch copy of the project that carried the new fault patch (DRC clean, LVS matched, the planted fault caught by LVS). The extracted array couples 45.3 fF from fbp to sump and 45.2 fF from fbn to sumn, and 2.8 fF between the crossed pairs, as before. The core's rows moved by 0.01 degree or less.

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| core_loop | 64.96 | 65.16 | 67.58 | 63.81 |
| core_loop_cm1 | 93.02 | 80.79 | 77.95 | 94.22 |
| core_loop_cm2 | 117.53 | 98.55 | 96.44 | 120.53 |
| core_loop_reset | 64.90 | 65.12 | 67.53 | 63.73 |
