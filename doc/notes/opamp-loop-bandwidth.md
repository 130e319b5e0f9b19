# Op-amp: loop unity-gain frequency short of its budget

## What was seen

opamp_loop gave a loop unity-gain frequency of 101 to 105 MHz at tt and 68 to 71 MHz at ss_hot on the five integrators, at feedback factors of 0.23 to 0.24, with 67 degrees or more of margin. The architecture's budget is 190 MHz or more at ss_hot. ladder_settling, which needs four loops in a row to settle within 11 ns, gave 9.53 % at ss_hot against 0.1 %.

## Cause

The budget's second pole counts only the 3.4 pF load against the driver's transconductance. With Miller compensation the second pole is gm2 / (C2 + C1 + C1 C2 / Cc), where C1 is the first-stage output (the driver's gate, about 0.3 pF, the cascodes' drains and cmfb's sense capacitors) and C2 the output (the load, the feedback network and the devices' drains, about 5 pF). The last term alone is as large as C2, so the second pole sits near 230 MHz at tt and not near 420 MHz. Lowering Cc to raise the crossover costs margin one for one unless gm2 rises with it. The margin is least on I3 at tt and ff_cold, and the crossover is least at ss_hot, where it is about half of ff_cold's.

## Attempts

Each attempt below was run with opamp_loop on the ladder's capacitor file. Margins are the worst of the five integrators in transfer and reset.

| Attempt | ss_hot crossover | ss_hot margin | tt margin | ff_cold margin | Result |
|---|---|---|---|---|---|
| Indirect compensation, 0.43 pF to the NMOS cascode's source (stand-in network) | 111 MHz | 58.6 deg | | | margin short, not kept |
| Driver 0.25 um long, indirect 0.39 pF (stand-in network) | 128 MHz | 61.4 deg | 59.2 deg | | ss_cold operating point failed, not kept |
| Second stage 65 units per side instead of 46 (three units per driver finger), Cc 0.73 pF, 850 ohm | 72 MHz | 72.1 deg | | | margin bought, the base of the next rows |
| The same with Cc 19 um square (0.54 pF), 850 ohm | 86 MHz | 61.7 deg | 60.9 deg | | tt too close to 60 degrees |
| The same with Cc 17 um square, 850 ohm | 97 MHz | 53.7 deg | 52.2 deg | | fails loop_dm |
| Cc 17 um, nulling resistor 6 um long (about 1.7 kohm) | 107 MHz | 57.8 deg | 54.3 deg | | fails loop_dm |
| Cc 19 um, nulling resistor 5 um long (about 1.4 kohm) | 94 MHz | 66.0 deg | no operating point | 60.1 deg | ff_cold too close, tt bench did not converge |
| Cc 20 um (0.61 pF), nulling resistor 4.5 um long (about 1.25 kohm) | 86.5 to 90.2 MHz | 69.3 deg | 68.1 deg | 65.0 deg | no operating point at ss_cold, not kept |

The last row raised the crossover by about 30 % at every corner that converged, for about 0.96 mA per op-amp at tt, and gave 63.1 dB at ss_hot. With three units per driver finger the operating point of opamp_loop at ss_cold was not found (gmin and source stepping and the transient operating point all failed), so it was not kept and the schematic holds the sizes of the first table in doc/opamp.md. Whether ss_cold has no operating point in the circuit, or only the bench's Newton start fails, was not settled. The driver's gate rises with its current density, and at ss_cold the first-stage output must stay under about 0.58 V to keep the PMOS cascodes saturated, so headroom is the first thing to check.

## Still open

See the redesign below. The levers this section once listed (a smaller first-stage output node, a larger first-stage current with the replicas rescaled, more second-stage current) were all tried there.

## With ib from the bias cell

opamp_loop now takes ib from the filter's bias cell at its corner. These are the base of the redesign, from `signoff sim` of opamp_loop on the sizes of the first table in the op-amp's guide, one corner at a time, with no mismatch. The supply per op-amp counts its ib and not the bias cell's core.

| Corner | ib | Loop unity-gain frequency | Margin, worst | DC gain | Output common mode above vcm | First-stage common mode | Supply per op-amp |
|---|---|---|---|---|---|---|---|
| tt | 20.3 uA | 102.0 to 106.1 MHz | 67.1 deg | 68.9 dB | 31.7 mV | 0.383 V | 2.87 mA |
| ss_hot | 23.2 uA | 72.9 to 75.6 MHz | 67.9 deg | 62.9 dB | 48.5 mV | 0.385 V | 2.89 mA |
| ss_cold | 12.3 uA | 72.6 to 75.5 MHz | 66.6 deg | 70.6 dB | 37.5 mV | 0.422 V | 1.55 mA |
| ff_cold | 19.9 uA | 141.0 to 147.1 MHz | 65.9 deg | 71.8 dB | 24.2 mV | 0.373 V | 3.17 mA |

At ss_cold the bias gives 61 % of tt's current and the crossover falls from 97 to 73 MHz against the ideal 20 uA, so ss_cold and ss_hot now share the slowest crossover.

## Redesign trials with the bias cell

Every trial below was run with opamp_loop on a scratch copy of the op-amp's netlist, ib from the bias cell, no mismatch, at ss_hot unless its row names another corner. Each changes the row named in its second column. Crossovers span the five integrators, and margins are the worst in transfer and reset. The base's multiples were first rewritten as fingers (trial A), which moved no figure by more than 0.3 MHz or 0.2 deg.

| Trial | Change | Corner | Crossover | Margin | DC gain | Output above vcm | Supply | Result |
|---|---|---|---|---|---|---|---|---|
| A | every m= written as fingers | ss_hot | 73.1 to 75.8 MHz | 68.1 deg | 62.9 dB | 48.5 mV | 2.89 mA | kept |
| B | tail 28 units, pair 32 fingers, second stage 60 units (16 driver fingers at 3 units, 12 cm2 fingers), Cc 19 um | ss_hot | 129.2 to 144.1 MHz | 49.4 deg | 58.2 dB | 45.3 mV | 3.96 mA | pair's drain at 0.125 V, in triode |
| B2 | B with Cc 22 um | ss_hot | 114.5 to 123.5 MHz | 60.8 deg | 58.2 dB | | | gain short |
| B3 | B with a 5 um nulling resistor | ss_hot | 145.2 to 172.5 MHz | 51.1 deg | 58.2 dB | | | margin short |
| C | B with 32 PMOS cascode fingers, 4 um nulling resistor | ss_hot | 148.8 to 175.7 MHz | 43.5 deg | 62.0 dB | | | margin short |
| C2 | C with 12 driver fingers at 4 units | ss_hot | 143.8 to 170.8 MHz | 43.2 deg | 61.0 dB | | | margin short |
| D | C with 80 units (20 driver fingers, 20 cm2 fingers) | ss_hot | 155.7 to 179.7 MHz | 47.3 deg | 60.9 dB | 36.1 mV | 4.98 mA | margin short, power over |
| D2 | D with Cc 22 um | ss_hot | 147.4 to 168.0 MHz | 58.2 deg | 60.9 dB | | 4.98 mA | margin short |
| E | D2 with the driver 0.3 um long | ss_hot | 160.2 to 180.9 MHz | 62.4 deg | 60.9 dB | | 4.98 mA | power over |
| E2 | E with 70 units (18 driver fingers, 16 cm2 fingers) | ss_hot | 156.3 to 179.3 MHz | 60.5 deg | 61.3 dB | | 4.47 mA | base of F to H |
| F | E2 with the driver 0.25 um long and cmfb's first-stage caps halved | ss_hot | 165.3 to 188.7 MHz | 63.1 deg | 61.2 dB | | | cm1 loop never crosses unity |
| G | E2 with the driver 0.25 um long | ss_hot | 162.8 to 185.8 MHz | 62.7 deg | 61.2 dB | 45.8 mV | 4.47 mA | |
| G | the same | tt | 238.4 to 283.9 MHz | 54.6 deg | 67.1 dB | 31.1 mV | 4.43 mA | fails loop_dm at tt |
| G | the same | ff_cold | 334.6 to 406.2 MHz | 46.0 deg | 69.9 dB | 23.9 mV | 4.90 mA | fails loop_dm at ff_cold |
| G2 | G with a 4.5 um nulling resistor | ss_hot | 174.6 to 207.7 MHz | 60.8 deg | 61.2 dB | | 4.47 mA | |
| G2 | the same | tt | 255.2 to 314.7 MHz | 50.9 deg | 67.1 dB | | 4.43 mA | fails loop_dm at tt |
| H | G2 with the first-stage loads 2 um long | ss_hot | 171.2 to 203.4 MHz | 60.7 deg | 59.2 dB | | | cm1 loop never crosses unity |
| K1 | G with 64 units (16 driver fingers at 3 units, 16 cm2 fingers), Cc 28 um, 3.5 um nulling resistor | ss_hot | 117.4 to 124.0 MHz | 82.6 deg | 60.7 dB | 42.0 mV | 4.16 mA | |
| K1 | the same | tt | 186.5 to 208.7 MHz | 75.9 deg | 66.7 dB | 28.6 mV | 4.13 mA | |
| K1 | the same | ff_cold | 288.1 to 344.8 MHz | 65.2 deg | 69.5 dB | 21.9 mV | 4.57 mA | |
| K2 | K1 with the driver 0.4 um long and Cc 26 um | ff_cold | 263.1 to 314.6 MHz | 56.2 deg | 70.0 dB | | | margin short |
| K3 | K1 with 12 driver fingers at 4 units and the NMOS cascode bias resistor 30 um long | ss_hot | 113.4 to 121.1 MHz | 81.3 deg | 61.3 dB | | | |
| R1 | K1 with the load replica fed through two input-pair fingers and a 6 um resistor into the driver replica's drain | ss_hot | 111.5 to 116.5 MHz | 86.0 deg | 58.9 dB | 12.7 mV | 4.18 mA | common mode kept |
| K4 | R1 with the NMOS cascodes 0.5 um long | ss_hot | 111.6 to 116.7 MHz | 85.8 deg | 59.9 dB | 12.6 mV | 4.18 mA | |
| K4 | the same | ff_cold | 298.5 to 357.2 MHz | 65.4 deg | 70.0 dB | 5.3 mV | 4.58 mA | |
| K5 | K4 with 48 PMOS cascode fingers and the PMOS cascode bias resistor 16 um long | ss_hot | 127.7 to 136.9 MHz | 79.1 deg | 62.0 dB | 12.3 mV | 4.18 mA | input pair's drain at 0.19 V |
| K5 | the same | ff_cold | 300.4 to 364.5 MHz | 58.8 deg | 71.3 dB | 5.3 mV | 4.58 mA | margin short |
| K8 | K5 with Cc 29 um and a 4 um nulling resistor | ff_cold | 336.2 to 422.0 MHz | 50.2 deg | 71.3 dB | | | margin short |
| K9 | K5 with a 3 um nulling resistor | ss_hot | 113.3 to 118.2 MHz | 79.4 deg | 62.0 dB | 12.3 mV | 4.18 mA | |
| K9 | the same | ff_cold | 256.2 to 286.7 MHz | 66.9 deg | 71.3 dB | | | |
| K10 | K5 with a 3.25 um nulling resistor | ff_cold | 279.5 to 326.5 MHz | 63.3 deg | 71.3 dB | 5.3 mV | 4.58 mA | candidate, see Result |

The trials show why 175 MHz at ss_hot is out of reach inside the power row with this topology. The crossover at ff_cold is 2.3 to 2.6 times that at ss_hot (the weak-inversion pair's gm goes as its current over temperature, and the bias gives ff_cold 86 % of ss_hot's current at 59 % of its absolute temperature, with best-case against worst-case capacitors on top). Every design that crossed 175 MHz at ss_hot (C, D, E, G, G2) put tt or ff_cold far under 60 degrees. The margin at the fast corner therefore sets the Miller capacitor, and the second pole at ff_cold would have to sit near 800 MHz for ss_hot to reach 175 MHz. A bias whose current tracks absolute temperature would narrow this spread only between ss_hot and ss_cold (see the note on the bias's temperature law), not between ss_hot and ff_cold, whose resistor corners differ.

## Result

Trial K10 is the candidate. The schematic still holds the sizes of the op-amp's guide, because the drawn core's generator does not yet place K10's two new replica devices and its finger counts, and the whole filter has not been run on it. From `signoff sim` of opamp_loop with ib from the bias cell and no mismatch, its loops cross at 184.6 to 201.8 MHz at tt, 120.2 to 125.9 MHz at ss_hot, 113.6 to 120.0 MHz at ss_cold and 280.3 to 326.5 MHz at ff_cold, with 73.4, 79.6, 77.3 and 63.3 degrees of worst margin, 68.6, 62.0, 70.8 and 71.3 dB of DC gain, and 4.13 mA per op-amp at tt, ib included. The 30 mismatch samples at tt gave a worst differential margin of 68.2 degrees, a worst common-mode margin of 85.3 degrees and an output common mode 6.5 to 26.5 mV above vcm. The crossover at ss_hot rose by 65 %, and stays short of 175 MHz. The five op-amps draw about 1.26 mA more each than before at tt, about 7.6 mW more for the whole filter, which puts it near 25.6 mW against the 28 mW that leaves 2 mW of the power row spare. That figure is estimated from the bench's supply and was not run on the whole filter. A copy of ladder_settling with the schematic core in I3 and K10 in every integrator gave 7.90 % at ss_hot against 8.16 %, so the coupled settling hardly follows the single loops' crossover, and what else sets it was not measured.
