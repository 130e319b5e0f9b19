# Layout: no operating point for the extracted core at ss_cold

## What was seen

core_loop on the extracted core found no operating point at ss_cold. Dynamic and true gmin stepping and source stepping failed, the transient operating point stopped on a time step too small at node vcm, and every node read NaN. The schematic converged at ss_cold, and the extracted core converged at tt, ss_hot and ff_cold.

## Cause

The bench, not the drawing. core_loop closes the core's DC loops through ideal sources and 1 GH inductors (the summing nodes to the bottom plates, cmfb's outputs to the levels its refreshed capacitors give) and starts Newton's method from every node at 0 V, where at 1.08 V and -40 C every device is off. Whether the iteration then finds the operating point is a matter of luck, not of the netlist.

| Attempt | Change | Result at ss_cold |
|---|---|---|
| 1 | the 26 dummies (both plates on vss) taken out | no operating point |
| 2 | every source and drain area and perimeter taken out | no operating point |
| 3 | the netlist as extracted, itl1=1000, gminsteps=50 and srcsteps=50 | no operating point |
| 4 | one copy of the core instead of four, the same extracted netlist | converges |
| 5 | one copy, the schematic netlist after the op-amp's load was resized | no operating point |
| 6 | four copies, extracted, with `.nodeset` starting guesses on the core's ports | converges in 6 s, the same operating point as attempt 4 to within 1 uV |

The extracted netlist also holds four small floating nets under the rppd resistors, which Magic ties to ground through 1e15 ohm and which only couple a few fF. They are not the cause: attempt 4 converges with them.

## Fix

core_loop gives `.nodeset` starting guesses, the schematic's operating point at ss_cold, on the ports of every copy of the core (summing nodes, outputs, bottom plates, cmfb's outputs and the op-amp's control inputs, ib). They only start the iteration, so the operating point found is the netlist's own. core_loop now converges at every corner on both netlists.
