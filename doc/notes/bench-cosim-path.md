# Whole filter: the co-simulated sequencer's program not found

## What was seen

filter_thd with the sequencer co-simulated was run at all four corners from scratch copies of the project in folders whose names held capitals, with `signoff sim` on 2026-12-25. Every log printed `Unable to open input file` for ctrl.vvp, with its folder's name in lower case, and d_cosim then warned of mismatched input and output counts. The runs went on with no logic behind the sequencer's ports, and three of the eight made no progress in 11 minutes. All eight were stopped.

## Cause

ngspice lowercases the deck's text, quoted strings too. `benches/ctrl_cosim.spice` named the Icarus program by its full path through `$ROOT`, so a project root with capitals named a folder that does not exist. In /work/main the path was all lower case and the fault did not show.

## Fix

`whole::rooted` copies each file that a bench file names through `$ROOT` into the run folder, where ngspice runs, and names it there by its bare name. A bare name with capitals fails the bench at once, as does a named file that is missing. tests/whole.test reads the written deck from a root with capitals and runs the co-simulated view alone from a folder whose name holds capitals, where ready rises at 0.9003 us. The eight runs made again from the same folders printed no such line, and both `.ci/run`s of 2026-12-25 ran from clean clones.
