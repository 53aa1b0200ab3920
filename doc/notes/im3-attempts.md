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
gave -42.4 dBc: the quad's devices carry little of the unit's input swing, so the unit behaves
close to a bare pair. There was no current to free for wider devices: the filter draws 23.5 mA of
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

## Where it stands
The landed design, whose vcasc line differs slightly from the starting point's, gave -9.97 dBc at
ss_cold and -10.5 at tt on the schematic, and gives -9.74 and -10.86 with the integrator extracted
(CI run of 9dcd942). The best figure at all is -11.2 dBc at the worst
corner (attempt 1, which fails the noise row). The unit, not the current,
is the limit: a linear degeneration would give about 9 dB, and the rest would still need the
current that the plan estimated. The row stays pending with this analysis.

The attempt figures are from development runs on copies of the design at tt, ff_cold, ss_cold and
ss_hot on 2026-12-20, which are not kept in the project, with the bias block's earlier vcasc line
(a sink on vcm); the starting point's IM3 figures equal those of `signoff sim` on the same design.
The figures of the landed design are in the specification table of the Nonet-Tracker datasheet.
