# Layout: the extracted core simulated finger by finger

## What was seen

Magic's extraction of intcore, as the sign-off writes it, holds 335 transistors, one for each finger, where the schematic holds 62 multi-finger devices. Every whole-filter run simulates this netlist in I3, and it adds 21 % to each time point (Whole filter: run time over its budget, section With the drawn core). The core's own bench is slower still. One `signoff sim signoff/intcore.toml core_loop --corner tt` on the per-finger netlist took 335 to 359 CPU s, because each of its three operating points failed dynamic and true gmin stepping and was found only by source stepping.

## Cause

The sign-off's extraction writes every finger as its own device and has no setting that merges them. Magic can merge parallel fingers (`ext2spice merge conservative`), but a merged device then carries the junction of one of its fingers, which `m` multiplies. The fingers at the ends of a row have larger diffusions than those inside, so the junction area on a net came out from 10 % under to 38 % over its per-finger sum. On a core read without flattening it is worse, since each merged device carries its nodes' whole junction area, and the 46 load fingers on outp got 71 um2 of drain each.

## Fix

`layout/extract.tcl` writes the core's own extracted netlist, build/layout/intcore_extracted.spice (`make layout`), and `signoff/intcore.toml` names it as intcore's `extracted` netlist. The sign-off then holds it to the schematic and to Magic's own capacitance, and simulates it in place of Magic's.

The script runs Magic with the sign-off's own extraction settings (`extract do local`, `extract no resistance`, `extract do aliases`, `ext2spice lvs`, `hierarchy off`, `subcircuit top on`, `cthresh 0`) on the flattened core. It writes the netlist twice, once finger by finger and once with `ext2spice merge conservative`. Each merged device takes the mean junction of the fingers it stands for, so that every node keeps the junction area and perimeter it has finger by finger. The script names each unlabelled net after a device cell's terminal label (xop_XMD1.G becomes o1n), so that a bench finds xcore.o1n, xcore.g1 and the rest as on the sign-off's extraction. The input pair's three nets keep Magic's names (input_pair_D0 for the tail, input_pair_S1 and input_pair_S3 for the drains), since the pair is drawn as one cell that is no schematic device. Each transistor gets `pre_layout=0`, and each net held only by capacitors a path of 1e15 ohm to ground, as the sign-off gives its own extraction.

| Netlist | Transistors | Wiring capacitance |
|---|---|---|
| Magic's, by the sign-off | 335 (157 NMOS, 178 PMOS) | 3020.87 fF |
| layout/extract.tcl | 62 (48 NMOS, 14 PMOS) holding the same 335 fingers | 3020.87 fF |

Junction areas and perimeters, summed on every net that is not the bulk of the device, are the same in both netlists.

## Results

Both runs of `signoff run signoff/intcore.toml` on 2026-12-23 with the merged netlist ended in SIGNOFF PASS, with DRC, LVS, the extraction check and the planted fault passing. The per-finger figures are from the run of the same configuration before the merged netlist existed.

| Row | Netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| core_loop, deg | per finger | 64.95 | 65.15 | 67.57 | 63.80 |
| core_loop, deg | merged | 64.95 | 65.15 | 67.57 | 63.80 |
| core_loop_cm1, deg | per finger | | | 77.96 | |
| core_loop_cm1, deg | merged | 93.02 | 80.79 | 77.95 | 94.22 |
| core_loop_cm2, deg | per finger | | | 96.44 | |
| core_loop_cm2, deg | merged | 117.53 | 98.55 | 96.44 | 120.53 |
| core_loop_reset, deg | per finger | | | | 63.73 |
| core_loop_reset, deg | merged | 64.90 | 65.12 | 67.52 | 63.73 |

The per-finger rows give only the worst corner of each common-mode and reset row, as that run reported them. At tt, `signoff sim` gave 64.9546, 93.0236, 117.533 and 64.8962 deg on the per-finger netlist and 64.9548, 93.0242, 117.534 and 64.8965 deg on the merged one. The two netlists agree to 0.001 deg.

CPU time of one `/usr/bin/time -f "%U %e" signoff sim CONFIG core_loop --corner tt` on the shared machine, at a load average of 3.6 to 5, with the per-finger netlist run from a copy of the configuration without `extracted`:

| Netlist | CPU s, each run |
|---|---|
| per finger | 350.0, 334.5, 358.5 |
| merged, lines in Magic's order | 54.8, 52.7, 81.5 |
| merged, lines sorted, as the script writes them now | 16.9, 16.6, 18.8 |

All three operating points of the merged netlist converge in dynamic gmin stepping. Magic's line order changes from run to run, and with it how long that stepping takes, so the script sorts the lines. The whole filter was not run with the merged core, so its cost per time point with the merged core is not measured yet.
