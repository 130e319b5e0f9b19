# Op-amp: output common mode above vcm

## What was seen

opamp_loop puts the output common mode 31 mV above vcm at tt and 44 mV above it at ss_hot with the second stage at 46 units per side. With 65 units per side (three units per driver finger, tried for the second pole and not kept) it is 44 mV above vcm at tt and 63 mV above it at ss_hot. The filter benches show 45 to 63 mV above vcm with the older sizes. The plan wants 30 mV or less at every corner.

## Cause

cmfb refreshes its capacitors between vcm and g2 and between r1 and g1, so any offset that the op-amp needs on cm1 or cm2 appears one for one on the sensed node. Two offsets add up. The table gives them at ss_hot with 65 units per side.

| Node | Printed at ss_hot | Offset |
|---|---|---|
| First-stage common mode against r1 | 0.4135 V against 0.4235 V | 10 mV low |
| cm2 against g2 | 0.421 V against 0.358 V | 63 mV high |

The first-stage loads need less than the load replica's current, because the tail's unit devices run at about 0.25 V of source-drain voltage and the unit diode at about 0.5 V. The first-stage output therefore sits 10 mV under r1, and the drivers carry less than their replica. The cm2 devices must make up that current and the drivers' lower drain voltage, and they are only 8 of the 65 units, so their gate moves about three times as far as the driver's.

## Fix, not yet made

Double the cm2 devices to 16 fingers at one unit each, which halves the output offset for about 0.4 mA per op-amp, and feed the load replica from a unit held at the tail's source-drain voltage. A project row on the output common mode of opamp_loop at every corner should then hold it within 30 mV.

## Trial of the fix

A copy of the op-amp with the cm2 devices at 16 fingers, the loads at 54 units and the load replica fed through a new PMOS diode of two input-pair fingers was run with `signoff sim` of opamp_loop on 2026-12-23, with no mismatch. The output common mode fell from 31.5 to 13.0 mV at tt, from 43.9 to 17.0 mV at ss_hot and from 24.2 to 10.1 mV at ff_cold. The margins rose by about 1.5 deg, the DC gain fell by about 2 dB (59.7 dB at ss_hot), and each op-amp drew about 0.4 mA more. At ss_cold the copy found no operating point, with no guess for its new node and about 0.17 V across the new feed device. It was not kept, and the mismatch samples, opamp_rails and the whole filter were not run on it. The op-amp is also drawn in intcore, so the change needs the layout's cm2 devices, loads and one new device redrawn.
