# Cascode margin of 24 mV at ff_hot

## What was seen
With the swing of the IM3 test applied, the cascodes kept 24 mV at ff_hot while the pairs under
them kept 185 mV. At ss_hot it was the other way round: 82 mV on the pair and 220 mV on the
cascode.

## Cause
vcasc sits one I*R above vcm, and with a constant-gm bias I*R follows the overdrive: 0.26 V at
ss_cold, 0.34 V at ss_hot, 0.37 V at tt and 0.50 V at ff_hot. The offset that centres the pair and
the cascode in their shared window is close to 0.33 V at every corner (about 0.39 times the pair's
Vgs), so I*R is too high at ff_hot and too low at ss_hot.

## Fix
The cascodes are twice as wide (96 um at k = 1), which moves the balance towards the pair by
about 30 mV, and the vcasc offset is smaller. The smallest margins with the swing applied are now
59 mV (pair, ss_hot) and 70 mV (cascode, ff_hot),
printed by the im3 bench (now by the headroom bench) as `sat_margin_mv` and held to 50 mV by the row cell_headroom. A vcasc
offset taken as a fraction of the pair replica's Vgs would track the window better; it was not
built.

The figures are from development runs of the im3 bench at the five corners on 2026-12-20, which are
not kept in the project.
