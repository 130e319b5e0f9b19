# Drawn core: the filter's corner against the schematic core

## What was seen

The design review (Review of the landed filter, L1) records a trial at tt in which the whole filter gave a -3 dB frequency of 9.982 MHz with the schematic core in I3 and 9.945 MHz with the drawn core. The drawn core then seemed to lower the corner by 0.37 %.

## Cause

On the current design the drawn core does not lower the corner. Run on the same deck, netlist and parameters as filter_impulse at tt in the CI run of 2026-12-24, the schematic core in I3 gives 9.94596 MHz against the drawn core's 9.94478 MHz, a difference of 0.012 %. The 9.982 MHz of the trial could not be reproduced. The trial's scratch deck for the schematic core, still on this machine, was built from an earlier ladder, without vcm's dummy switches. Which run gave 9.982 MHz, and on which state of the design, was not established.

Nothing in the drawing changes I3's coefficient. The array's differential capacitance from each summing node to its output equals the synthesis's cap_f3 to 0.3 fF, because the fractional plate already gives up what the array's wiring adds (Drawn core: array wiring moved the filter's corner, section Fix). I3 alone, with its branches and loads from ideal sources, moves its output by the same amount each half period with either core, 6.2687 mV against 6.2683 mV for a 10 mV differential step of Y2, which agree to 0.01 %.

## Extracted against schematic

You can read these figures from the extracted netlist that `make layout` writes, against the ladder's capacitor file and the wire estimates in the ladder's SPICE. Capacitances are per side, in fF.

| Item | Extracted, p side | Extracted, n side | Schematic |
|---|---|---|---|
| Array, summing node to output, differential | 3487.11 | 3486.75 | 3486.84 (cap_f3) |
| Summing node to vss and vdd | 93.84 | 90.76 | 15 (wire_sum) |
| Summing node to the other side's | 63.81 | 63.81 | none |
| Summing node to the input pair's drains and tail | 9.73 | 9.58 | none |
| Bottom plates to vss | 104.81 | 104.96 | 51.61 (cap_f3's estimate) |
| Bottom plates to the other side's | 86.83 | 86.83 | none |
| Output wiring inside the core to vss and vdd | 120.33 | 112.78 | none (wire_output's 30 stays in both) |

The summing nodes and the bottom plates carry far more wiring than the schematic's estimates. An array alone, drawn by the same script without the op-amp's devices, holds all of the 86.8 fF between the bottom plates and 48.2 fF of the 63.8 fF between the summing nodes, so the array's column lines make most of it.

## What each part explains

The op-amp's own parasitics were measured as the model's characterisation measures them, with the extracted core in I3's network at tt. The model then took these figures, or the capacitors changed, in place of the CI run's parameters (model impulse at tt, 9.98670 MHz).

| Op-amp 3 in its network | Schematic | Extracted | Extracted, summing and output wiring removed | Extracted, op-amp's inner wiring removed |
|---|---|---|---|---|
| Crossover, MHz | 108.5 | 103.0 | 104.7 | 106.1 |
| Second pole, MHz | 203.1 | 175.6 | 187.0 | 200.8 |
| Phase margin, deg | 61.9 | 59.6 | 60.8 | 62.1 |
| Slew rate, V/us | 286.8 | 258.5 | 270.7 | 272.9 |

| Change | Corner, MHz | Shift |
|---|---|---|
| Model, CI run's parameters | 9.98670 | |
| Model, cap_f3 1 % larger | 9.95600 | -0.307 % |
| Model, 215 fF more on I3's summing nodes | 9.98678 | +0.001 % |
| Model, op-amp 3 with the extracted core's figures | 9.98960 | +0.029 % |
| Transistors, drawn core (CI run) | 9.94478 | |
| Transistors, schematic core and cap_f3 in I3 | 9.94596 | +0.012 % |
| Transistors, drawn core with its summing and output wiring replaced by the schematic's estimates | 9.94143 | -0.034 % |

The array explains none of a shift (0.01 % of capacitance, 0.003 % of corner). The summing-node wiring explains none in the model. The op-amp's slower loop would raise the corner by 0.03 % in the model. On transistors every difference is under 0.04 %. How far two runs of these decks scatter when only their time steps differ was not measured.

The drawn core does move the first notch. It lies at 12.3745 MHz with the drawn core and 12.395 MHz with the schematic core, and attenuation at 1.25 fc is 48.62 dB against 50.28 dB. Replacing the drawn summing and output wiring by the estimates gives 12.385 MHz and 49.50 dB, so that wiring accounts for about half of it.

| Run at tt | DC sum | Corner, MHz | Ripple, dB | Attenuation at 1.25 fc, dB | Stopband floor, dB | Notches, MHz |
|---|---|---|---|---|---|---|
| Drawn core (CI run) | 0.299522 | 9.94478 | 0.2400 | 48.62 | 35.44 | 12.3745, 18.2285 |
| Schematic core | 0.299879 | 9.94596 | 0.2403 | 50.28 | 35.70 | 12.3950, 18.1934 |
| Drawn core, wiring replaced by the estimates | 0.301128 | 9.94143 | 0.2399 | 49.50 | 35.64 | 12.3852, 18.1159 |

## Fix

None in the layout or the array, since the drawn core leaves the corner where the schematic core puts it, and no capacitor was changed. The schematic's summing-node estimate (15 fF) is about a sixth of the drawn wiring (about 92 fF to the rails and 64 fF across), and the bottom plate's estimate is half of the drawn figure. Neither moves the corner. In I3's network the drawn summing and output wiring alone lowers op-amp 3's second pole from 203.1 to 200.8 MHz, and all the extracted parasitics together lower it to 175.6 MHz.

## Runs

All at tt on 2026-12-24. The transistor runs are scratch copies of filter_impulse's deck and netlist from the CI run of that day, changed only where the table says, measured by the project's impulse measurement. The network and model runs use the characterisation's own deck and model/run.tcl. `signoff sim signoff/intcore.toml core_loop --corner tt` on the unchanged core gave 64.96 deg (differential), 93.02 deg (cm1), 117.53 deg (cm2) and 64.90 deg (reset).
