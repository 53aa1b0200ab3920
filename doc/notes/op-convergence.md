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
through all the lower codes while the supply came up, and at code 63, and in range H at ff_cold,
source stepping failed. The operating point then fell back to the transient one, which took 20 to
30 s each time and was less exact: at ff_cold it put adj16_100 0.07 dB away from an operating point
solved to a reltol of 1e-5.

The same benches now select KLU. With it, every operating point of these benches converges in gmin
stepping (dynamic at tt and ss_hot, true at ss_cold and on the mismatch samples) or, for about half
of them at ff_cold, in source stepping, and none falls back to the transient one. KLU also makes the transients
up to 40% faster with the same figures. The noise bench switches back to the default solver for
the noise analysis itself, because KLU breaks `.noise`.

Note that in range L the inner nodes of the idle range-H units have more than one DC solution,
because they are held by leakage alone. At tt sample 2 the pair sources sit at 0.89 or 0.86 V, and
the figures differ by up to 0.04 dB between the two (adj16_100). Gmin stepping finds the same one
whatever was solved before, while source stepping that starts after another operating point of the
same run can find the other. This is why we left gmin stepping in front of source stepping, although
skipping it (`gminsteps=0`) halved the time of an operating point at tt: a figure would then depend
on the codes that the search visited before it. At ss_cold source stepping alone failed as well, and
the transient fallback moved adj16_100 by 0.2 dB.

Figures are from single-core runs of the ac bench at the five corners and tt samples 1 and 2 on
2026-12-20, and from development decks (operating points alone, and one code with reltol=1e-5),
which are not kept in the project.

## Shared hints
The ac, noise and im3 benches now take operating-point hints as stab, loss and cmfb do
(`benches/hints.inc`, `benches/hints_setup.inc`): a first operating point at range L, code 0, its
levels copied into nodesets on the filter nodes, the CMFB lines, the bias lines, the idle
range-H units' inner nodes and the bank terminals, and one `reset`. Every later operating point
then converges in a few tens of iterations. Against the CI run of e96bee9, the ac figures agree
to 0.001 dB at tt and ff_cold, im3 is unchanged at tt and ss_cold and 0.014 dB away at ff_cold,
and the noise at tt is unchanged. At ss_cold the 100 MHz channel lands on the other DC solution
of the idle units: adj16_100 moved from 12.71 to 12.94 dB, gain_100 by 0.008 dB and the noise
from 14.62 to 14.53 nV/rtHz. The run at ss_hot and ff_hot is the clean-clone CI run of fc371a6.

The main bench keeps no hints. Its transient starts from power-up with `uic`, and ngspice then
starts from the nodesets' levels rather than from 0 V: at ff_cold the rejection came out 48.05 dB
with the hints and 47.32 dB without them, which is the bench's own power-up figure.

Figures are from `signoff sim` runs of the ac bench at tt, ss_cold and ff_cold, of im3 and noise
at tt, ss_cold and ff_cold and of main at ff_cold on 2026-12-20, against the clean-clone CI run of
e96bee9.

## Range and start-up benches
The last clean-clone CI run found the range, start-up and main benches reaching some operating
points only through ngspice's transient fallback. With the bias block's current limit in place we
reran range and start-up at tt and ff_cold: at tt every operating point converged in gmin stepping,
and at ff_cold both fell back at code 63 (range in both ranges, start-up once). Both benches still
decoded one code source bit by bit, which walked the bank through the lower codes during source
stepping, the cause found earlier for the filter benches. They now drive one source per bit, as
`benches/code_pins.inc` and the main bench do, and at ff_cold every operating point converges in
source stepping. The figures are unchanged (fl_min 41.710 against 41.710 MHz, fh_min 78.959
against 78.967 MHz, start_ratio 1.0025 against 1.0031) and the runs are shorter (range 65 s
against 122 s, start-up 172 s against 219 s of CPU). The start-up bench's ramps still start with
`uic`, because a start from 0 V is what it measures.

At the crossed corners with 1.98 V and -40 C the ac and stability benches still fall back at
some codes (ac three times at ss_cold_high_supply, also with the bias before the limit), which
costs about two minutes of CPU there. The main bench was not rerun.

Figures are from `signoff sim signoff/nonet.toml range` and `startup` at tt and ff_cold, and from
a copy of the range deck with one source per bit at ff_cold, on 2026-12-20.

## CMFB bench at ff_cold
The clean-clone CI run of 9765a67 had no CMFB figure at ff_cold, and none for the crossed
configuration at ff_cold_high_passives. In range L at code 63 every loop's operating point failed
gmin and source stepping, and ngspice's transient operating point then stopped with a time step
too small, with a singular matrix at a follower's body node. That follower's drain now sits
behind the power-down switch, so it is no longer a supply node, and the redrawn integrator was in
the same run. The CMFB bench on the power-down branch with the earlier layout, and on the
crossed-corner branch alone, converged at ff_cold.

The bench now solves its operating points with the sparse solver rather than KLU. All 16 loops
converge at ff_cold without the transient fallback (76.76 degrees, 62.67 dB, no wrong sign), at
ff_cold_high_passives too (77.21 degrees), and at ss_cold two operating points still end in the
transient fallback with the figures unchanged (78.67 degrees against 78.74). The other open-view
bench, loss, keeps KLU.

Figures are from `signoff sim` runs of the CMFB bench at ff_cold, ss_cold and
ff_cold_high_passives on 2026-12-21.
