# Operating point unsolved at ff_cold

## What was seen
With the replica bias, the main bench at ff_cold found no code: the operating point failed in
gmin and source stepping, ngspice fell back to a transient operating point with the supply's PWL
at 0 V, and every AC run at that point gave -200 dB. The ac bench at the same corner passed only
because its supply is plain DC, so the same fallback landed on a live state.

## Cause
Convergence. The vcm node was a divider tap between two replica nodes, with the vcasc line's
PMOS source feeding it through the vcasc resistor and a matched NMOS sink pulling the same current
out again. Two stiff current sources on one high-impedance tap kept the Newton iterations from
settling, even with gmin at 1e-10 S. Without the sink the same circuit converged at once.

## Fix
vcasc now hangs off the tap of a second divider with the same ratio, which carries the line current,
and vcm has no source or sink on it. The configuration also sets `gmin=1e-10` for every
simulation (10 GOhm across each junction, far above any node impedance in the filter), which the
replica dividers needed at ff_cold; reltol=1e-4 also converged but made the ac bench five times
slower. At ff_cold and code 63 the operating point still falls back to ngspice's transient one; see
`main-op-fallback.md`.

Figures are from development decks of the main and ac benches at ff_cold on 2026-12-20, which are
not kept in the project.
