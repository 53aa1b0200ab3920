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

## Later change
The filter benches (ac, noise, im3, main) drive the code pins from one source per bit instead of
one code source. Source stepping scales every source, so with a single code source the bank walked
through all the lower codes while the supply came up. At code 63, and in range H at ff_cold, it
failed, and the operating point fell back to the transient one, which took 20 to 30 s. That
fallback was also less exact: at ff_cold it put adj16_100 0.07 dB away from an operating point
solved to a reltol of 1e-5. With one source per bit, source stepping converges at every code in
500 to 700 iterations, and the benches skip gmin stepping (`option gminsteps=0`), which failed at
tt and ff_cold before true gmin stepping took about 1900 iterations. The ac, im3 and main benches
also select KLU, without which source stepping failed in range H at ff_cold and which makes the
transients about 40% faster. The noise bench keeps the default solver, because KLU breaks `.noise`.

Note that in range L the inner nodes of the idle range-H units have two DC solutions, because they
are held by leakage alone. At tt sample 2 the pair sources sit at 0.89 or 0.86 V. Gmin stepping,
and source stepping as the first analysis of a run, find the higher one; source stepping after
another operating point in the same run can find the lower one. The figures move by up to 0.04 dB
between the two (adj16_100 at tt sample 2), so a figure can depend slightly on the codes that the
search visited before it.

Figures are from single-core runs of the ac bench at tt, ff_cold and tt sample 2 on 2026-12-20,
and from development decks (operating points alone, and one code with reltol=1e-5), which are not
kept in the project.
