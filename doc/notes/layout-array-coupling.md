# Drawn core: array wiring moved the filter's corner

## What was seen

With intcore's first extracted layout in I3, filter_impulse gave a -3 dB frequency of 9.776 MHz at tt. The same run with intcore's schematic in I3 gave 9.817 MHz (both `signoff sim` of filter_impulse at tt on the lengthened switches), so the drawing alone moved the corner by 0.42 %.

## Cause

The extracted array couples 45.2 fF from fbp to sump and from fbn to sumn, where its bottom-plate column lines run beside the top-plate lines, and 2.8 fF between the crossed pairs. fbp joins outp in the ladder, so the coupling adds 42.4 fF to I3's integrating capacitor of 3.487 pF, 1.2 %. The synthesis network gives -0.30 % of corner for 1 % more on that capacitor, which accounts for the shift.

## Fix

The array's fractional plate is 8.960 by 8.965 um in place of 10.415 by 10.410 um, 42.4 fF smaller, in both the layout script and intcore's schematic, so that LVS still matches. The coupling in the redrawn core is 45.2 fF and 2.85 fF again (`signoff run signoff/intcore.toml`, its extracted netlist).
