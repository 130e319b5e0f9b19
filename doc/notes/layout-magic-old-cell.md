# Layout: Magic drawing over an old cell

## What was seen

A TopVia1 enclosure error (TV1.d) stayed after the via was made smaller in the script, at the via's old place.

## Cause

`load intcore -force` reads build/layout/intcore.mag when it exists, so each run drew over the previous run's cell and kept shapes the script no longer drew.

## Fix

The script deletes the old .mag cells and GDS in build/layout before it loads the cell. A run now starts from an empty cell, and the error went with the old via.
