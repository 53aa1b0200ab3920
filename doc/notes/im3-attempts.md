# IM3: three attempts and a point past the budget

The row asks for -35 dBc with two tones of 50 mV at 99 and 101 MHz (200 mVpp differential in
total). The first cut gave -9.9 dBc. The plan's analysis (see `doc/architecture.md`) says that no
design within 24 mA closes it, and the attempts below were made in the plan's order, each a real
change simulated on the whole filter at tt and at its worst corners.

## Starting point
The design of this issue, before the attempts: gain 4.0 to 8.8 dB over the corners, noise
23.4 nV/rtHz at ss_hot, 23.5 mA at tt.

| Figure | tt | ff_cold | ss_cold |
|---|---|---|---|
| output IM3 (dBc) | -10.8 | -10.2 | -10.3 |
| peak node swing v2a, v3a, v2b, v3b (mV differential, both tones) | 221, 208, 195, 197 | 202, 184, 171, 168 | 174, 157, 140, 139 |
| one unit, two tones of 105 mV (dBc) | -33.0 | | |

## Attempt 1: gain at its floor
Biquad B's Gm1 from k = 0.16 to 0.14, which lowers the whole gain by 1.2 dB (7.7 to 6.5 dB at tt,
about 3 dB at the lowest corner), so that biquad B's nodes swing as little as the gain row
allows. Output IM3 -12.4 dBc at tt, -11.2 at ff_cold and -11.0 at ss_cold; biquad B's peak swing
fell from 195 to 171 mV at tt. Noise at ss_hot rose from 23.4 to 25.5 nV/rtHz, past its limit, so
the change was not kept. The node losses had already been cut where they cost no headroom (see
`ss-hot-window.md`).

## Attempt 2: the unit
The quad's ratio and size were swept on one unit at tt (gm_unit bench): cross devices 0.25 to 1.5
times their first-cut width and the whole quad 0.8 to 1.3 times gave -32.7 to -33.2 dBc, against
the 3.8 dB that the plan's square-law solve promised. The best of them (quad 1.3 times, cross
ratio 0.5) on the whole filter gave -11.5 dBc at tt and -9.9 at ff_cold. A narrower quad at twice
the current, which halves Gm/I, made one unit worse (-30.7 dBc) and raised its noise factor from
3.2 to 10. The same unit with the quad replaced by an ideal 74 Ohm resistor, at the same Gm/I,
gave -42.4 dBc at those tones, which is one unit at 105 mV per tone, not the filter at its node
swing (see "What limits it" below). There was no current to free for wider devices: the filter draws 23.5 mA of
its 24 mA, after the buffer had already given up 0.8 mA to the noise row.

## Attempt 3: gain moved between the biquads
Biquad A's Gm1 from k = 0.65 to 0.45 and biquad B's from 0.16 to 0.23, at about the same total
gain, so that biquad A's nodes swing less. Biquad B's nodes then swung more (229 mV at tt), and
the output IM3 was -9.1 dBc at tt and -9.2 at ff_cold, worse than the starting point. Noise at
ss_hot rose to 25.7 nV/rtHz.

## Past the budget
`make im3-budget` runs the filter at tt with the resonator units at twice the current and a quad a
fifth as wide per k (`benches/im3_budget.patch`), about the same Gm at half the Gm/I. It gave
-16.8 dBc, but the gain fell to 1.7 dB at 100 MHz because the doubled loads doubled the node
losses; biquad B's peak swing fell to 106 mV. Most of the 6 dB comes from the smaller swing, not
from the unit. Run again after the bank lost its fixed part and its upper switches shrank (the
variant is a schematic, so the integrator there has no wire loads), it gave -16.2 dBc, 1.8 dB of
gain at 100 MHz, 29.8 nV/rtHz and 39.7 mA at tt (`make im3-budget`, 2026-12-20). The target exits
non-zero, because the variant misses the gain, noise and current rows, as expected.

## What limits it
The input devices' current modulation sets the figure, not the quad's shape. In the im3 bench at
tt the input device that swings most, in an integrator's range-L unit, carries 0.45 to 1.61 mA
about a mean of 1.03 mA, so its current moves by more than half its bias. That swing is the unit's
Gm/I (3.04 /V) times the node's peak differential swing (181 to 206 mV at tt): at this level the
unit is no longer a small-signal transconductor, whatever degenerates it. Halving the IM3 products
takes either half the swing or half the Gm/I, because a unit's IM3 goes as (Gm/I times swing)
squared.

`make im3-linear` measures how much the quad itself costs. It runs the filter at tt twice on the
integrator's schematic, once as designed and once with every quad replaced by linear resistors of
the same conductance (74 Ohm per unit at k = 1, `benches/im3_linear.patch`).

| Figure at tt | Schematic | Quads linear |
|---|---|---|
| output IM3 (dBc) | -11.5 | -15.2 |
| gain at 100 MHz (dB) | 7.5 | 8.0 |
| input device current, min to max (mA) | 0.45 to 1.61 | 0.35 to 1.72 |
| peak swing v2a, v2b (mV differential) | 205, 176 | 249, 209 |

A linear degeneration gains 3.7 dB, and the nodes then swing harder, so the pair's current moves
even more. The 9 dB that this note once credited to a linear degeneration came from one unit at
two tones of 105 mV, not from the filter at its own node swing.

The filter draws 13.5 mA in range L at the test (im3 bench, `idd_test_ma`), which leaves about
10.5 mA of the 24 mA idle. `make im3-budget` spends about that on the resonator units (twice the
current at half the Gm/I, 22.2 mA at the test in range L) and gives -16.2 dBc at tt, 5.3 dB
better. Its doubled loads double the node losses, so the gain at 100 MHz falls to 1.8 dB, under its
3 dB floor, and the noise rises to 29.8 nV/rtHz. The idle current buys about 5 dB at best and
leaves the row about 19 dB short. Closing the 24 dB from -10.9 dBc needs four times less
modulation at the same swing, that is four times the current in every resonator unit, about
32 mA for the range-L units alone against their 8 mA today.

## Where it stands
The landed design gives -9.74 dBc at ss_cold and -10.86 at tt with the integrator extracted (CI
run of a4847d6). The best figure at all is -11.2 dBc at the worst corner (attempt 1, which fails
the noise row). The rows im3 and im3_mismatch are marked out of reach in the specification's
limits with the three attempts, and stay pending with this analysis.

The attempt figures are from development runs on copies of the design at tt, ff_cold, ss_cold and
ss_hot on 2026-12-20, which are not kept in the project, with the bias block's earlier vcasc line
(a sink on vcm); the starting point's IM3 figures equal those of `signoff sim` on the same design.
The figures of "What limits it" are from `signoff sim` runs of the im3 bench at tt on commit
b28164e's design with the bench of this change (the current and supply prints), and from
`make im3-linear` and `make im3-budget` on the same tree, all on 2026-12-20.
