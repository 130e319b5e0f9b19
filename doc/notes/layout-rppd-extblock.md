# Layout: rppd resistors without EXTBlock

## What was seen

LVS found no rppd in the layout against four in the schematic, and reported the nets at the resistors' ends as unmatched.

## Cause

Magic writes IHP's rppd without its EXTBlock layer (111/0), so the extraction does not see a resistor there.

## Fix

layout/extblock.py adds EXTBlock to the GDS after Magic has written it, over each rppd cell's poly grown by 0.18 um as in the kit's Magic output rules. LVS matches since, and DRC stays clean.
