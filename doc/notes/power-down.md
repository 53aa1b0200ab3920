# Power-down

A tuner switches this filter off while it receives the high band, so the `enable` pin (vdig
levels, 1 runs the filter) stops it. With enable low:

| Block | What happens |
|---|---|
| bias | the mirror gate lines (the core's and the limited one) go to vdd and the core's gate line to vss, the start-up inverter loses its supply and its output is held low, the current limit's two supply-referenced branches take their gates from the enable decode, and the three tail lines and the pair replica go to vss, so vcm, vcasc and every tail are off |
| biquads | both CMFB lines go to vdd, which turns every load off, and all four resonator nodes of each biquad are clamped to vdd by small PMOS switches |
| buffer | a PMOS switch in each follower's drain opens |

We hold the nodes at vdd rather than at vss. The loads are lvt PMOS, about 11 mm of them in the
filter, and at ff_hot an lvt PMOS with its gate at vdd still leaks about 3 nA/um, so a clamp to
vss would carry some 35 uA. With the nodes at vdd the loads see no drain voltage and the
current is set by the regular-Vt tails, which leak about 100 times less. The follower gates then
sit at vdd, and the drain switches keep a companion filter that drives the shared mixer input from
finding a path through our followers.

The drain switches are at L = 0.35 um. At L = 0.15 um the off switch leaked about 5 uA into an
output held at 0 V at ff_hot (standby bench, first cut), because a short PMOS with 1.98 V across it
leaks about 19 nA/um hot. At 0.35 um it leaks about 0.002 nA/um, and the switch is twice as wide
to keep its drop near 50 mV at the follower's current.

## Figures

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| supply current, enable low (uA) | 0.042 | 0.033 | 0.098 | 0.043 | 1.30 | 10 |
| current into outp or outn, 0 to 1.3 V (uA) | 0.017 | 0.017 | 0.017 | 0.017 | 0.017 | 1 |
| wake-up to within 0.5 dB (us) | 1.0 | 1.75 | 1.0 | 0.75 | 0.75 | 20 |

The supply current 4 us after enable rises is within 0.01% of its value with enable high
throughout at every corner, so the start-up row holds after a toggle as well as after a supply
ramp. The leakage figure is mostly the pins' own capacitance charged by the 13 mV/us ramps of the
bench. The planted fault, the p-side follower's drain wired to vdd past its switch, draws 141 mA
into outp at tt when the pin is driven low (`signoff sim` on a patched copy), and the CI run
catches it at every corner.

Figures are from the clean-clone CI run of 0955c3c (2026-12-21), except the fault's current. The
5 uA of the first switch is from a `signoff sim` run of the standby bench at ff_hot on the
power-down's first commit.

## The wake-up bench
ngspice's step control does not follow a tone whose source has no breakpoints, and a transient of
20 us at a step fine enough for 100 MHz takes over 10 minutes. The bench therefore runs 4 us after
enable rises, at a 500 ps step (20 points a period), and reads the tone every 250 ns in windows of
five periods. Its reference is a second, short run at the same step with enable high throughout,
because at 50 mV the filter already compresses by about 1 dB and the numerical error of a 500 ps
step is about 0.4 dB, so the small-signal gain is no reference. A filter that is not within 0.5 dB
at the last window is given 1000 us, which fails the row.

At ss_cold the tone is 6.6 dB low 1 us after enable and within 0.2 dB from 1.75 us. The bias and
vcm settle within 3 us. The bank's off bits are slower: their switch terminals were carried above
vdd while the nodes sat at vdd, and on wake-up they fall back below it and recharge through their
weak pull-ups (bit 5 of biquad A's first integrator was at 1.41 V of 1.8 V 6 us after enable at tt).
Their capacitance hardly moves the filter, but the device-stress row must judge those excursions.

The standby bench's first ramped leakage test read 5 mA into the outputs. The enable source
carries a flat waveform for the transients of the other benches, so `alter venable dc = 0` set
only the operating point, and the transient ran with the filter on. The bench now sets the
waveform low as well.

## Not done yet
The device-stress row (no terminal pair above the supply in use, no junction forward biased past
0.3 V, through power-down entry and wake-up) is not built. The clamps move every node from about
1.1 V to vdd and back, and the bank's bit terminals follow through their MIMs, so the order of the
tails, loads, clamps and bank pulls has still to be chosen against that row.
