# Drawn integrator slower at code 0 than its schematic

## What was seen
The unity-gain bench on the integrator alone (`layout/unity_gain.sp`, range L) gave 203 MHz at
code 0 and tt on the extracted cell against 267 MHz on the schematic with its estimated wire
loads, and 155 against 199 MHz at ss_hot. At code 63 the two differ by only 3 to 7%.

## Cause
At code 0 every bit is off, and each bit's switch terminals hang on the node through the bit's
MIMs. Their capacitance, not the MIMs', then loads the node. The schematic estimated 4 fF a unit
of bottom plate plus some wiring; the extraction shows 2.8 fF a unit to ground, 2 fF a unit between
a bit's two terminals through the switch fingers (which counts twice for a differential signal),
and the switches' own junctions. Bit 5's terminals alone carry about 1.1 pF each. Magic also adds
about 11 fF a unit between the plates of every MIM, about 5% of the unit, which the kit's MIM model
already counts.

## Fix, in part
Contacts and metal1 now cover only 40% of each finger of the switches of bits 2 to 5, which took
the coupling to about 0.7 fF a finger and raised code 0 from 191 to 203 MHz at tt. The filter
benches still use the schematic integrator, because range H's top would fall to about 255 MHz at
ss_hot on the extracted cell. Smaller switches for the upper bits and shorter terminal wiring come
next; the item is in `signoff/pending`.

The figures are from `signoff extract` of the integrator and runs of its unity-gain bench on the
schematic and on the extracted netlist at tt, ss_hot and ff_cold on 2026-12-20.
