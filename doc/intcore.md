# Integrator core

`intcore` is the drawn core of the third integrator, I3. It holds one `opamp`, its `cmfb` and I3's integrating array. Its schematic instantiates the opamp and cmfb cells, so the drawn core stays identical to the other four integrators, and LVS holds the drawing to those cells. The top plate switches and the weak reset switch stay in the ladder.

Each loop of the core is split at a pair of ports, so that a bench can break it on the extracted netlist. The array's bottom plates (fbp, fbn) are apart from the op-amp's outputs (outp, outn), and cmfb's outputs (cmo1, cmo2) are apart from the op-amp's control inputs (cmi1, cmi2). The ladder joins each pair.

## Ports

| Port | Direction | Use |
|---|---|---|
| sump, sumn | in | summing nodes, the array's top plates and the op-amp's inputs (sump drives the op-amp's inn) |
| outp, outn | out | op-amp outputs, 0.15 to 0.45 V per side |
| fbp, fbn | inout | the array's bottom plates, joined to outp and outn in the ladder |
| cmo1, cmo2 | out | cmfb's first-stage and output controls |
| cmi1, cmi2 | in | the op-amp's first-stage and output controls, joined to cmo1 and cmo2 in the ladder |
| vcm | in | 0.30 V common-mode reference |
| p1, p2 | in | non-overlapping phases at vdd level |
| ib | in | 20 uA bias current from vdd |
| vdd, vss | supply | 1.08 to 1.32 V, vss is every NMOS bulk and the dummies |

## Integrating array

Each side is 13 whole units of 13 um square (0.2556 pF at tt) and one fractional plate of 8.960 by 8.965 um. The ladder's capacitor file gives I3 3.487 pF a side, with a fractional plate of 10.415 by 10.410 um. The extracted array adds 45.2 fF from fbp to sump (and from fbn to sumn) along its column lines, less 2.8 fF between the crossed pairs, which is 1.2 % of the capacitor and moved the whole filter's corner by about 0.4 %. The drawn fractional plate is smaller by those 42.4 fF, so that plates and wiring together give the capacitor file's value. The 28 plates sit in four rows of seven inside a ring of 26 dummies at a 20 um pitch. Rows 0 and 3 start with a p unit, rows 1 and 2 with an n unit, so that the two sides share one centroid. The fractional plates sit in the middle column, and the p unit they displace moves to the top of that column, which leaves one unit off centre.

| Row | Pattern (P and N are the fractional plates) |
|---|---|
| 0 | p n p p p n p |
| 1 | n p n P n p n |
| 2 | n p n N n p n |
| 3 | p n p n p n p |

Top plates rise through TopVia2 onto TopMetal2 column lines, two to a column, which end on TopMetal1 buses above (sump) and below (sumn) the ring. Bottom plates drop through Via4 onto Metal4 column lines that end on Metal5 buses (fbp above, fbn below). Both plates of every dummy are tied to vss, so LVS drops them.

## Layout

The layout is written by `layout/intcore.tcl` with the kit's generators in Magic. It reads the op-amp's and cmfb's devices and sizes from the hierarchical netlist `build/netlist/intcore.spice`, so a size changed in opamp.sch or cmfb.sch reaches the drawing at the next `make layout`. A table at the top of `layout/devices.tcl` places each device by its schematic name, and the script stops if a device is missing from the table or placed twice.

The devices stand in two bands right of the array, each a row of devices under a channel of Metal5 tracks, one track for each of the band's nets. Both bands are mirrored about one centre line.

| Band | Left half, from the centre outwards | Centre | Right half | Ends |
|---|---|---|---|---|
| lower | XMCP1, XMCN1, XML1, cmfb's cm1 groups on o1n, XMD1, XMC1, XML3 | input pair | the same on the other side | |
| upper | XRZ1, XCC1, cmfb's cm2 groups on outp | joining lines | the same on the other side | bias devices, the current mirrors left and the tail and cmfb targets right |

The two input devices are drawn as one device of 32 fingers, two fingers at a time in the order ABBA, which gives them one centroid. Side A's lines rise at the pair's left end and side B's at its right end. Each terminal is strapped across its fingers on Metal3 and rises on its own Metal4 line to its net's track, and each track runs only between its net's first and last line. The 14 nets of both bands join on Metal4 lines in a column at the centre line, between the input pair's ends and through a gap in the upper band, each pair of nets either side of the line. The lower channel's middle is level with the array's middle. sump drops from its bus above the array and sumn rises from its bus below it, on two risers of equal length right of the array, to the two middle tracks, with vdd and vss as their outer neighbours. Each band has a vdd rail above its row and a vss rail below it. The lower vss track runs onto the ring of dummies.

Magic leaves rppd's EXTBlock layer out of its GDS, so `layout/extblock.py` adds it. `layout/picture.py` draws `layout/intcore.png` with KLayout's Python module and the kit's layer colours, with no display, as tall as the layout's shape asks at 800 pixels wide.

You build it all with `make layout`, after `make build/netlist/intcore.spice`.

![intcore layout](../layout/intcore.png)

## Checks

`signoff run signoff/intcore.toml` judges DRC and LVS of the layout and the rows below on the extracted netlist. The planted fault `array_unit` moves one p unit of the array onto sumn and fbn, and LVS must fail on it.

| Check | Result |
|---|---|
| DRC, kit deck | clean (density and antenna rules not run) |
| LVS against the hierarchical schematic | 104 devices and 16 ports match |
| Fault array_unit | caught by LVS |
| Area | 0.115 mm2, 657 um by 176 um |
| Wiring capacitance | 3.02 pF in all |

The extracted capacitance of each side's signal nets, in fF.

| Net | p side | n side |
|---|---|---|
| sump, sumn | 217.6 | 214.4 |
| outp, outn | 174.6 | 167.9 |
| o1p, o1n | 137.4 | 136.0 |
| fbp, fbn | 241.8 | 241.2 |

## Loop results

The bench `core_loop` holds the core in its frozen transfer phase (p1 high, p2 low) with I3's summing-node capacitance (csum3) and load (cload3) from the ladder's capacitor file, once as it transfers and once with the ladder's weak reset switch (0.15 um by 10 um) across the array. Each loop is broken at the core's own ports by a Middlebrook double injection, and each probe has a copy of the core to itself, so that a common-mode probe cannot leak into the differential reading of a core that is not exactly symmetric. The summing nodes and cmfb's outputs get their operating point through 1 GH inductors, as in `opamp_loop`. The operating point starts from `.nodeset` guesses on the core's ports, the schematic's at ss_cold, without which the extracted core found none at ss_cold.

| Corner | Netlist | Loop unity-gain frequency | pm_dm_deg | pm_reset_deg | pm_cm1_deg | pm_cm2_deg | Loop gain at 10 kHz | Op-amp gain at 10 kHz |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 101.6 MHz | 67.2 | 67.1 | 94.6 | 119.3 | 56.3 dB | 68.8 dB |
| ss_hot | schematic | 68.3 MHz | 67.2 | 67.1 | 85.1 | 102.9 | 49.5 dB | 61.9 dB |
| ss_cold | schematic | 97.4 MHz | 69.9 | 69.8 | 82.1 | 101.6 | 60.2 dB | 72.7 dB |
| ff_cold | schematic | 142.6 MHz | 66.1 | 66.0 | 95.3 | 122.6 | 59.2 dB | 71.8 dB |
| tt | extracted | | 65.0 | 64.9 | 93.0 | 117.5 | | |
| ss_hot | extracted | | 65.2 | 65.1 | 80.8 | 98.5 | | |
| ss_cold | extracted | | 67.6 | 67.5 | 78.0 | 96.4 | | |
| ff_cold | extracted | | 63.8 | 63.7 | 94.2 | 120.5 | | |

The schematic rows come from `signoff sim signoff/intcore.toml core_loop --corner C --schematic`, the extracted rows from `signoff run signoff/intcore.toml` on the layout with the trimmed fractional plate (its report gives the margins only).

The rows are core_loop (pm_dm_deg, 60 deg), core_loop_cm1 and core_loop_cm2 (45 deg) and core_loop_reset (60 deg). All are met at every corner on the extracted core. The drawing costs 2.2 to 2.3 deg of differential margin and 1.3 to 5.2 deg of the common-mode margins against the schematic. Before the trim, the extracted core gave the same op-amp gain at 10 kHz as the schematic.

## Open points

The ladder uses intcore for I3, so every whole-filter run simulates this extracted netlist there. Its results are in the README.

The op-amp's sizes still change. The layout follows them at the next `make layout`, but the figures above hold for the schematics they were run on, and a size that grows a device past its band's length makes the block longer.

The `.nodeset` guesses are the schematic's operating point at ss_cold. They only start Newton's method, so a netlist whose operating point moves far from them may again find none, and the bench then fails rather than passes.

The fractional plate's trim holds for this drawing of the array. A change to the array's column lines changes the coupling, and the trim must be taken again from the extracted netlist.
