# Differential supply rejection of the drawn integrator

The filter is fully differential, so ripple on vdd should reach its output only as common mode.
It turns into differential signal only where the p and n halves of a cell differ. With the drawn
integrator in place of its schematic this happened far more than the specification allows for.
The cause was the layout, not the circuit. The two halves of the integrator coupled differently
to vdd, to vss and to the bias lines that follow vdd. We matched them, and the rejection at the
100 MHz channel went from 35.5 dB (ss_hot) to 57.6 dB (ss_cold) at the worst corner.

## How it is measured
The psrr bench (`benches/psrr.sp`) searches the code of the 100 MHz channel as the ac bench does.
At that code it runs two single-point AC analyses at 100 MHz. The first has the 100 Ohm
differential source on and gives the signal gain to the differential output. The second has the
source off and 1 V of ripple on vdd, and gives the ripple's gain to the same output. The ratio is
`psrr_diff_db`, and the row `psrr_diff` needs at least 50 dB at every corner, without mismatch.
The code and range pins come from vdig, so they carry no ripple.

The bench also prints the same ratio for range H at 250 MHz (`psrr_diff_250_db`) and the ratio
to the common-mode ripple at the output (`psrr_cm_db`, about 10 to 16 dB), which no row holds.
A run takes at most 1.6 CPU minutes (ss_cold), and 0.7 to 0.9 minutes at the other corners.

## What was seen
The design review's row T15 gave 38.8 dB at tt on the drawn cell against 56.7 dB on the
schematic. Our bench repeats it.

| Corner | Before (layout of ced64c6) | After (4bfd26c) |
|---|---|---|
| tt | 38.75 dB | 66.01 dB |
| ss_cold | 37.07 dB | 57.64 dB |
| ss_hot | 35.53 dB | 60.47 dB |
| ff_cold | 40.09 dB | 67.17 dB |
| ff_hot | 38.82 dB | 63.04 dB |
| tt, range H at 250 MHz | 36.23 dB | 65.30 dB |
| ss_hot, range H at 250 MHz | 33.05 dB | 67.45 dB |

## Cause
We compared the extraction (`build/pex/integrator.spice`) net by net, each p net against its n
net. To find which differences mattered, we averaged every mirrored pair of capacitors in a copy
of the extraction and reran the bench on it. With every pair averaged, tt went from 38.8 to
53.9 dB. The remaining loss came from the switches' junctions, below. The differences added up
nearly linearly, and most of them pushed the output the same way, so no single one was enough.

| Nets | Before, p / n | After, p / n |
|---|---|---|
| outp, outn to vss and substrate | 80.2 / 140.7 fF | 90.2 / 88.4 fF |
| outp, outn to vdd | 119.4 / 123.6 fF | 119.4 / 114.6 fF |
| inp, inn to vdd | 20.0 / 1.0 fF | 1.1 / 1.0 fF |
| inp, inn to vcas | 0.3 / 37.5 fF | 0.3 / 0.9 fF |
| senp, senn to vbnc | 18.6 / 0.0 fF | 0.2 / 0.2 fF |
| senp, senn to vss | 3.9 / 11.7 fF | 23.6 / 23.4 fF |
| xp4, xn4 (bank) to vdd | 0.5 / 8.9 fF | 0.4 / 0.5 fF |
| xp5, xn5 (bank) to vss | 176.8 / 163.4 fF | 174.5 / 178.9 fF |
| Bit 4 switch, junction on xp / xn | 42.3 / 39.6 um2 | 40.9 / 40.9 um2 |
| Bit 5 switch, junction on xp / xn | 84.5 / 79.2 um2 | 81.9 / 81.9 um2 |

The figures come from the extraction of each commit. They have these sources in the layout:

- The lines across the top of the cell ran vss, vdd, inp, inn, vcas and so on up to senp and senn.
  So inp lay beside vdd, inn beside vcas, and senp beside vbnc, while senn had no neighbour on
  one side.
- In each transconductor unit, the inn trunk ran beside the vcas trunk, and the pair's inn gate
  rail faced the cascodes' vcas rail.
- Every n column of the bank had a metal5 strap down its whole height, with a via4 on every
  unit, to reach the n bus over the p bus. In the flat extraction that signoff runs, this strap
  alone gave outn 70 fF to the substrate. Magic's hierarchical extraction of the same cell gave
  68 and 65 fF for outp and outn, so the difference only shows in the flat view. The filter is
  simulated from the flat view, and there it counted.
- The lines joining the column pairs of bits 5 and 4 under the switches ran with xp5 next to the
  switches' vss tap rail and xn4 next to the pulls' vdd rail.
- Each bank switch has an even number of fingers, so one terminal has one more stripe than the
  other, and xp was the outer one in every switch. At code 7 (the 100 MHz channel at ss_hot) bits
  4 and 5 are off, and their xp terminals carried 2.7 and 5.3 um2 more junction than xn. Once the
  capacitors were matched, this was the larger part of what was left. Matching it in a copy of
  the extraction took ss_hot from 48.6 to 60.5 dB.

## Fix
All of it is in `layout/integrator.tcl`. The circuit is unchanged.

- The top lines now run vdd, vss, inp, inn, a vss shield, senp, senn, a second vss shield, then
  the bias and control lines. Each pair lies between two vss lines. The shields hang on the vss
  spine at the left.
- The unit's trunks run vdd, vss, outn, cn, sa, inp, inn, sb, cp, outp and then a vss shield
  trunk, so the two halves mirror each other between two vss trunks. The vss trunk now runs the
  full height of the unit, as the shield does. The cascodes' vcas gate rail moved below their
  row, beside the loads' gl rail.
- An n column reaches the n bus through one via4 on its top unit and a short metal5 riser. The
  rest of the column relies on its metal4 sheet, as the p column does.
- The bit lines of bits 5 and 4 lie in pairs between vss lines (the tap rail above, then a shield
  under each pair), 0.4 um off each.
- Every second switch of bits 4 and 5 takes xn on its outer stripes, so each bit carries the same
  junction on both terminals. Bits 0 to 3 have one switch each and keep 1.3 to 1.5 um2 more on
  xp, a quarter of bit 5's old difference. The row is met with it.

## Cost and checks
The shields add 3.2 um of lines at the top of the cell and 1.8 um under the bank, and each unit
gains one trunk (0.9 um). The total capacitance on outn fell by 84 fF, mostly with the metal5
strap, which lowered the node load at code 0.

| Figure | Before (ced64c6) | After (9ceead0, 4bfd26c) |
|---|---|---|
| Area of one integrator | 96838 um2 | 98015 um2 (at most 120000) |
| Node load at code 0, range H, ss_hot | 3772.2 fF | 3726.4 fF (at most 4120) |
| Range L unity-gain frequency at code 0, ss_hot | 217.38 MHz | 220.02 MHz |
| Range H top at ss_hot | 339.08 MHz | 342.65 MHz |
| Gain at 100 MHz, tt and ss_hot | 8.38, 3.91 dB | 8.39, 3.93 dB |
| Third-harmonic rejection at 100 MHz, tt and ss_hot | 48.04, 42.94 dB | 48.01, 42.68 dB |
| Rejection 16 % off the 100 MHz channel, tt and ss_hot | 12.60, 6.84 dB | 12.24, 6.22 dB |

The integrator's DRC and LVS pass after the change. The rejection 16 % off the channel at ss_hot
moved closer to its stretch bar of 6 dB, because the upper skirt rose by 0.5 dB. The other ac
figures at tt and ss_hot moved by 0.6 dB or less (third-harmonic rejection at 48 MHz and ss_hot
rose by 0.55 dB), and the same rows are met or missed as before.

## Runs
Each run was on 2026-12-20, in the helper run folder `/work/runs/layout`, with `--samples 0`.

| Runs | Command | Layout |
|---|---|---|
| psrr before, tt and ss_hot | `signoff sim signoff/nonet.toml psrr --corner C --samples 0 -j 2` | ced64c6, bench as in c1210e7 |
| psrr, range and ac before, other corners | `signoff sim signoff/nonet.toml B --corner C --samples 0 -j 1` | ced64c6, bench as in c1210e7 |
| Integrator before | `signoff run signoff/integrator.toml` | ced64c6 |
| Integrator after | `signoff run signoff/integrator.toml` | 63ede8b, and again on 9ceead0 |
| psrr, range and ac after | `signoff sim signoff/nonet.toml B --corner C --samples 0 -j 1` | 4bfd26c (same layout as 63ede8b) |

The experiments on averaged capacitors ran the same psrr command on edited copies of the
extraction. They only located the cause, and no figure above comes from them except the 53.9
and 60.5 dB named as such. The 48.6 dB at ss_hot was the layout of c1210e7, before the switches
were changed.

What is left at ss_cold, the worst corner, is shared between the wiring and bits 0 to 3. With
every mirrored capacitor pair averaged in a copy of the extraction of 4bfd26c, ss_cold gave
61.1 dB, and with the junctions of bits 0 to 3 matched instead it gave 62.7 dB. The largest
wiring difference left is outp against outn to vdd (4.8 fF). Of this, 3.1 fF is inside the
range-L unit on its own, and 1.3 fF in the bank. We have not traced it further.

## Matching as drawn
The bank has eight column pairs. Each pair holds a p column on the left and an n column on the
right, with 16 MIM units (10.7 x 10.7 um) in each column. From left to right the pairs belong to
bits 5, 4, 5, 3, the mixed pair, 5, 4 and 5. Bit 5 (64 units a side) takes four pairs, bit 4 (32
units) two and bit 3 (16 units) one. The mixed pair holds bit 2 (8 units) at the bottom, bit 1
(4 units) and bit 0 (2 units) at the top.

- Bits 4 and 5 are common-centroid along the row. Their pairs sit symmetrically about the bank's
  centre line.
- Bit 3 and the mixed pair sit on either side of the centre line, so bits 0 to 3 are not
  common-centroid.
- The p half of every bit lies one column (13.8 um) left of its n half. A gradient across the
  bank therefore gives every bit the same small p to n offset, which no pair cancels.
- The bank has no dummy units. The outer columns face the supply spine on the left and the
  cell edge on the right.
- Each pair has its bit's switch under it, split evenly over the bit's pairs. Bits 0 and 1 have
  their switches above the mixed pair. The pulls are drawn once a bit.

In each transconductor unit, every device is drawn as two halves in rows, from the bottom up:
loads (M9 M10 M10 M9), cascodes (M16 M17 M17 M16), the input pair in two rows (M1 M2 over
M2 M1), the triode quad in two rows (M3 M5 M6 M4 over M4 M6 M5 M3) and the tails in two rows
(M7 M8 over M8 M7). So each group is common-centroid. Every row ends in a two-finger dummy at
each side, tied to the row's rail (vdd for the loads, vss for the rest). The CMFB is drawn as
matched pairs side by side (tails, sense pair, mirror), with the two sense resistors beside each
other on the left. It has no dummies.

The picture of the cell in `doc/integrator_layout.png` labels these blocks. It comes from
`klayout -zz -r layout/render.py` after `make layout`.
