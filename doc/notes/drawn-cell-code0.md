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

## Fix
Contacts and metal1 cover only 40% of each finger of the switches of bits 2 to 5, which took the
coupling to about 0.7 fF a finger. That alone raised code 0 from 191 to 203 MHz at tt, not enough.

The rest came from the bank itself. The upper bits are on only at low codes' frequencies (bit 4
from code 16, at a third of code 0's f0 or less, and bit 5 from code 32, at a fifth), so their
switches do not need the 6 ps of Ron x Cb/2 of the lower bits. Bit 4's switch went from 480 to
240 um and bit 5's from 960 to 480 um, which halves their junctions and finger coupling and keeps
each switch's Q above about 70 at the highest frequency where its bit is on (bit 4 in range H at
ff_cold). The fixed part (1 + 1 floating units, 0.9 pF a side) was dropped, because range L's
low end has room for it.

The smaller switches first failed LVS: the metal2 lines that join a bit's column pairs under the
switches ended 8 um right of the last pair's centre, and the narrower switches put their drops
beyond that, so bit 5's last pair and both halves of bit 4 stood alone. The lines now run 13 um
past the last pair.

| Output node, range H, one side | code 0, tt | code 0, ss_hot |
|---|---|---|
| Schematic with estimated wire loads, before | 3.78 pF | 4.13 pF |
| Extracted, before | 4.96 pF | 5.34 pF |
| Extracted, now | 3.56 pF | 3.77 pF |

On the extracted cell, range H now reaches 339 MHz at ss_hot (326 MHz on the schematic before)
and range L still starts at 41.7 MHz at ff_cold. The figures come from the node_cap bench of
`signoff/integrator.toml` and from `signoff sim` runs of the range bench on the extracted cell on
2026-12-20; the CI run named in the Nonet-Tracker datasheet repeats them at every corner.
