# Op-amp: DC gain under 64 dB at ss_hot

## What was seen

opamp_loop gave 68.8 dB of op-amp gain at tt and 61.9 dB at ss_hot, against the architecture's 64 dB at every corner. No locked row judges this figure, and it stays open.

## Cause

The first stage's NMOS side limits it. The first-stage output sits at r1, the driver's gate voltage, near 0.38 V, so the NMOS cascode and the NMOS load share about 0.38 V. At 125 C the load (1 um long at 0.15 V) reaches a transconductance over output conductance of only 8 and the cascode 11, so the NMOS side gives 54 kohm against the PMOS side's 320 kohm.

## Attempts

| Attempt | r1 at ss_hot | Gain at ss_hot | Result |
|---|---|---|---|
| Three units per driver finger instead of two (second stage 65 units per side) | 0.424 V, up 40 mV | 63.1 dB | no operating point at ss_cold in opamp_loop, not kept |

## Fix, not yet made

Raise r1 by another 30 to 40 mV with a narrower driver (fewer fingers at the same units per finger), which gives the NMOS stack room and shrinks the first-stage output capacitance, or move the first-stage loads to a longer, wider device with the cascode bias set for 0.2 V on the loads.
