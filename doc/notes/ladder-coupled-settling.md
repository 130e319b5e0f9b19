# Coupled network settling at ss_hot

## What was seen

ladder_settling holds phase 1 for 60 ns at ss_hot and steps the input. I4's output was 9.53 % short of its final step at 11 ns into the phase, against the plan's 0.1 % (review R5). The step enters at the input rather than at I3, because a deck cannot attach a source to a net inside the ladder, and it reaches I3 within the same phase through I1 and the bridging capacitor.

## Cause

The step travels vin, I1, I3 (bridging capacitor), I5 (bridging capacitor) and I4 within the phase, four op-amps in a row, and every switched branch on the path adds its switch time constant. Four like stages of time constant tau leave exp(-x)(1 + x + x^2/2 + x^3/6) of the step at x = t / tau, so 0.1 % at 11 ns needs tau near 0.9 ns, a loop crossing near 175 MHz. The loops crossed at 68 to 71 MHz at ss_hot, and the largest branch's switches had 1.67 ns there.

## Attempts

| Attempt | settling_error_pct at ss_hot |
|---|---|
| As built, nsw 10 um by 0.13 um, op-amp crossing 68 MHz | 9.53 % |
| nsw 20 um by 0.25 um and the top switch's vcm side doubled (see the note on slow switches at ss_cold) | 6.27 % |
| The same switches, op-amp second stage at 65 units per side and a 0.61 pF Miller capacitor, crossing 87 MHz (not kept, see the op-amp's note) | 3.34 % |

The first figure is from the last sign-off run. The second and third are from `signoff sim` of ladder_settling at ss_hot, the third on a scratch copy of the op-amp's netlist. All are on the schematics. The schematic holds the second row, so the row coupled_settling stays pending at 6.27 %. It needs the op-amp's loop near its 190 MHz budget (see the op-amp's note on its loop unity-gain frequency).

## After the matched clock and vcm's dummies

The `.ci/run` of 1e4fcd7 on 2026-12-24 gave 8.16 % at ss_hot, against 6.51 % in the CI run of 33c72e8. Two changes in that span reach this bench: clkgen's matched paths, which shortened the ss_hot window at 47 % duty from 11.11 to 11.05 ns, and the dummy switches with their inverters on vcm and on every phase. Which of them costs the settling was not measured. The cause of the miss itself is unchanged: the loops cross near 68 MHz at ss_hot, and the op-amp's redesign is where it closes.
