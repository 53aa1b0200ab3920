# Wider input pair spoiling the unit's IM3

## What was seen
Doubling the input pair to 48 um at k = 1 lowered its Vgs at ss_hot by 74 mV, which the headroom
window needed, but one unit's IM3 at two tones of 105 mV went from -33 dBc to -25 dBc at tt. Moving
the triode quad's size (0.6 to 1 times) and its cross ratio (0.5 to 1) left it between -25.0 and
-25.4 dBc.

## Cause
The quad's devices are strongly on and carry little of the unit's Vgs swing, so the unit behaves
close to a bare pair. A wider pair at the same current sits nearer weak inversion, whose transfer
bends sooner, and the quad does not correct it.

## Fix
The pair stays at 24 um. The headroom was found in the tails, the loads and the replica vcm
instead (see `ss-hot-window.md`).

The figures are from the gm_unit bench run on development copies of the design at tt on
2026-12-20, which are not kept in the project.
