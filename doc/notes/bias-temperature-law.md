# Bias: the current's temperature law against the op-amps' needs

## What was seen

With ib from the bias cell at each corner, opamp_loop gave the same loop crossover at ss_hot and ss_cold (72.9 to 75.6 MHz and 72.6 to 75.5 MHz) on the sizes that held before the redesign, and about twice that at ff_cold (141.0 to 147.1 MHz). The bias gives 20.3, 23.2, 12.3 and 19.9 uA at tt, ss_hot, ss_cold and ff_cold in that bench.

## Cause

The input pair sits in weak inversion, so its gm goes as its current over absolute temperature. The cell's current rises by 1.9 times from ss_cold to ss_hot, close to the 1.7 of absolute temperature, so the two slow corners already cross over alike. Between ss_hot and ff_cold the current falls by only 14 % while absolute temperature falls by 41 %, and the worst-case and best-case resistors and capacitors add to the spread. The fast corner then limits the Miller capacitor (see the note on the loop bandwidth).

## Trial

A copy of the cell with the reference devices in weak inversion (MN2 40 um, MN3 four times that, both 1 um long), so that its current would follow n kT/q ln 4 over R, was run alone at the four corners with bias_feed's loads. With R1 19.6 um long it gave 12.0, 13.3, 7.5 and 11.5 uA at tt, ss_hot, ss_cold and ff_cold, the same ratio between ss_hot and ff_cold as the cell in the schematic. Its ngate sat near 0.28 V, under what the start-up detector MN4 needs to release the kick, so with MN4 as drawn the kick stayed on and the outputs ran at 42 to 45 uA in opamp_loop. MN4 at 20 um left the kick released at every corner. The trial was not kept, because it narrows only the spread that is already small.

## Fix

The cell keeps its constant-gm law. With the op-amp's candidate K10 (the note on the loop bandwidth), MN3 becomes one device of four fingers (16 um by 1 um) instead of four copies made with m, so that its mismatch is drawn once for its whole area. The schematic still holds the copies until K10 goes in. A law that narrows the spread between ss_hot and ff_cold would need a resistor whose worst case lowers the current less than rppd's, and was not tried.
