# Layout: coupling between the device row's tracks

## What was seen

On the first extracted core at tt, the differential loop's phase came out beyond -180 deg at its unity-gain frequency (79 MHz against 101 MHz on the schematic), so the printed margin read 415 deg. Neither common-mode loop crossed unity.

## Cause

Every net's Metal5 track ran the whole 930 um of the device row, so neighbouring tracks coupled by about 55 fF each: cmo1 to outn, cmi1 to cmo2, cmi2 to vcm, and each first-stage output to the other side's cascode node. cmfb's first-stage sensing capacitors are 55 fF, so the common-mode controls lost most of their signal to the neighbours, and the first stage's sides coupled across.

## Fix

Each track now runs only between its net's first and last rising line. The largest coupling between signal nets fell to 59 fF between sump and sumn (differential, across the array) and the differential margin at tt is 62.9 deg on the extracted core, against 67.2 deg on the schematic. The device row has since been folded into two bands of about 440 um, each under its own channel, with the cmfb's groups beside the devices they control. The channels are shorter, and the largest coupling between signal nets is 63 fF between sump and sumn, which lie side by side in the middle of the lower channel.
