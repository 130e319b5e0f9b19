# Layout: Metal2 of the kit's transistor generator

## What was seen

The first drawing of the op-amp and cmfb devices failed the kit's DRC deck with 342 Metal2 spacing errors (M2.b, 0.21 um) and 64 Metal2 area errors (M2.d, 0.144 um2).

## Cause

With the gates joined (conn_gates 1) and full source and drain via coverage (viasrc and viadrn 100), the generator draws the gate strip 0.15 um from the ends of the source and drain Metal2 stubs on devices of 0.5 um length. With the gates apart (conn_gates 0, the input pair), each finger gets its own gate pad of 0.2 by 0.29 um, under the minimum area.

## Fix

The script asks for 70 % source and drain via coverage, which shortens the stubs away from the gate strip, and places the source and drain straps at a fifth of the finger width from its middle so that they stay on the stubs. It grows every gate pad of the input pair to 0.3 by 0.525 um. DRC is clean since.
