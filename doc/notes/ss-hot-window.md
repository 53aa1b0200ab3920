# Headroom window closed at ss_hot

## What was seen
At ss_hot (1.62 V, 105 C) the first cut had 85 mV of tail margin and 179 mV of load margin with the
outputs held at vcm, and about 25 mV in all once the IM3 test's swing was applied. The loads'
output conductance was 0.235 mS per side at k = 1 against 0.125 mS at tt, so the node losses rose
from 45% of the damping to 60% and the gain fell to 1.3 dB.

## Cause
The NMOS side needs the pair's Vgs (0.88 V at ss_hot, 24 um at 1 mA) plus the tail's Vdsat (0.18 V)
under vcm, and the loads need their Vdsat (0.28 V) plus the swing above it. At 1.62 V these add up
to the supply. vcm came from a scaled NMOS Vgs and sat 1.16 V, where the loads were close to
triode, and their output conductance climbs steeply there.

## Fix
- Tails twice as wide at the same current (320 um at k = 1, the tail-line diodes 16 um), which takes
  40 mV off their Vdsat.
- Loads 576 um instead of 480 um at L = 1.
- vcm from two replicas in the bias block: a pair replica on a tail replica from below and a load
  replica from above, with a divider between them set nearer the tail limit, since the loads'
  conductance sets the gain at ss_hot.
- CMFB sense resistors 120 kOhm instead of 40 kOhm, and the bank's pull-ups at L = 16.

A pair twice as wide would have taken another 74 mV off its Vgs, but it spoiled the quad's
linearity (see `wide-pair-im3.md`).

With the swing applied, the smallest margin at ss_hot is now 59 mV (pair) and the gain at 100 MHz
is 3.9 dB. The figures are from development decks at the five corners on 2026-12-20 (the cell's
devices with their outputs held, and the whole filter's ac and im3 benches), which are not kept in
the project; the sign-off figures are in the specification table of the Nonet-Tracker datasheet.
