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

The power row leaves room for about one more unit per driver finger. Past that, the next steps are a smaller C1 (a driver of fewer, shorter fingers once r1 has room, cmfb's first-stage caps halved) and a larger first-stage current with the load replica and the NMOS cascode bias rescaled to match.
