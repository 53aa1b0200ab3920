# Cascode replica starving the vcm replica at the slow corners

## What was seen
The first replica bias had a cascode replica diode on top of the pair replica, so that vcasc could
be taken from a divider one cascode Vgs higher. The pair replica node then read 0.82 V at ss_hot,
where the pair itself needed about 1.04 V, and it barely moved when the cascode replica was resized.

## Cause
The stack reached 1.56 to 1.60 V at ss_hot and ss_cold, so the PMOS current source above it at
1.62 V was in triode and fed it only part of its current. The pair replica's Vgs fell with it.

## Fix
The cascode replica is gone and the pair replica sits alone under its current source. vcasc is one
I*R above the tap of a second divider with the same ratio as vcm's.

The figures are from development decks of one integrator with the bias block at the five corners
on 2026-12-20, which are not kept in the project.
