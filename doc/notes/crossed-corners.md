# The filter at the crossed corners

The locked corners pair slow devices with high passives and the bottom supply, and fast devices
with low passives and the top supply. The kit's resistor, MIM and MOS corners vary independently,
and the specification's supply and temperature ranges are operating conditions, so the filter must
also hold where they cross. `signoff/crossed.toml` judges the specification's filter rows at four
crossings, on the drawn integrator:

| Corner | Devices | Supply | Temperature | Passives | Locked neighbour |
|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high | ss_cold (1.62 V) |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low | ff_hot (1.98 V) |
| ss_hot_low_passives | ss | 1.62 V | 105 C | low | ss_hot (high passives) |
| ff_cold_high_passives | ff | 1.98 V | -40 C | high | ff_cold (low passives) |

Its stability bench (`benches/stab_crossed.sp`) kicks the filter only at the codes either side of
every carry (0 to 4, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56 and 59 to 63) and at each channel's code
with two neighbours each side, in both ranges. `make crossed-stab` runs every code at the four
crossings, and `make vdd-sweep` steps the supply at ss_cold and ff_hot.

## Bias current limit
The beta multiplier holds gm at 1/R, so its current goes as 1/(mu Cox R^2). With low poly at 105 C
and 1.62 V that raised every tail by 60% over ss_hot (1.06 mA against 0.66 mA in a k = 0.65 unit)
and put the loads in triode, and the gain fell to -9 dB. The same path left 0.3 to 1.3 dB at ff,
105 C and 1.62 V.

Every line of the bias block below the core (tails, replicas, CMFB and follower line) now takes the
smaller of the core's current and a limit that no poly sets. The limit is the current of an nfet
with its gate at vdd, less a share of an lvt pfet with its gate at vss. The nfet makes the limit
rise steeply with the supply, so it stays clear of the core wherever the supply is high. The pfet
term is there because the nfet alone gave 19% more at ff than at ss at 1.62 V and 105 C, and ff then
kept too much current. The core itself, its start-up and the cascode gate line are unchanged, and gm
still follows one res_high_po wherever the limit is idle.

| Corner | Core (uA) | Limit (uA) | Lines (uA) |
|---|---|---|---|
| tt | 42.4 | 76.0 | 42.2 |
| ss_cold | 28.6 | 71.0 | 27.9 |
| ss_hot | 42.8 | 41.9 | 39.9 |
| ff_cold | 42.9 | 138.6 | 43.3 |
| ff_hot | 65.0 | 72.5 | 65.6 |
| ss_hot_low_passives | 70.5 | 41.9 | 40.6 |
| ff_hot_low_supply | 62.7 | 45.7 | 44.1 |
| ss_cold_high_supply | 29.8 | 128.1 | 30.2 |
| ff_cold_high_passives | 27.6 | 138.6 | 28.3 |

The core column is the beta multiplier's own branch and the lines column is what every line
copies, both from operating points of the whole filter (range L, code 0) on 2026-12-20. The limit
takes 7% off at ss_hot, where it sits just below the core's current, and that is the only locked
corner where it acts. The lines sit a little under the limit where it acts, because the excess
is taken off through one more mirror. The limit's branches and the larger range-H damping unit raise the supply
current at tt from 23.32 to 23.51 mA (range H, code 63).

The supply split (three quarters of a supply change on the loads' VSD) is not mended by the bias.
Its cold, high-supply end left the 287 MHz gain at 10.3 dB at ss_cold_high_supply, and the range-H
damping unit of each biquad (XG2H in the biquad) went from 1.1 to 1.25 times k2 for it. That takes
0.85 dB off range H at that corner and about 0.6 dB at the others.

## Results
Figures from `signoff sim signoff/crossed.toml` of each bench at each crossing, on 2026-12-20,
with the circuit of commit 92d0673 (later commits changed comments and benches only). The start-up
figures come from the deck with one source per code bit (commit 0af3d15).

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives |
|---|---|---|---|---|---|
| gain_48 | 3 to 10 dB | 9.55 | 3.33 | 3.27 | 8.51 |
| gain_100 | 3 to 10 dB | 9.90 | 3.53 | 3.61 | 8.67 |
| gain_287 | 3 to 10 dB | 9.47 | 3.27 | 3.45 | 8.15 |
| rej3_48 | at least 40 dB | 48.84 | 42.82 | 43.15 | 47.73 |
| rej3_100 | at least 40 dB | 49.72 | 42.47 | 43.90 | 48.42 |
| rej3_287 | at least 40 dB | 50.32 | 44.13 | 44.89 | 49.17 |
| bw_48 | 8 to 25 % | 11.14 | 15.44 | 15.06 | 12.00 |
| bw_100 | 8 to 25 % | 11.29 | 15.36 | 14.86 | 12.18 |
| bw_287 | 8 to 25 % | 11.87 | 15.49 | 14.92 | 12.66 |
| noise | at most 25 nV/rtHz | 13.50 | 23.51 | 24.74 | 13.88 |
| cmfb_pm | at least 60 deg | 77.12 | **-31.23** (missed) | **-11.21** (missed) | 77.11 |
| startup | 0.95 to 1.05 | 1.009 | 1.003 | 1.004 | 1.006 |
| no_oscillation | at most 0 | 0 | **37** (missed) | **20** (missed) | 0 |

Before the change the two hot crossings read as follows (ac bench, same configuration, commit
ced64c6's design).

| Figure | ff_hot_low_supply | ss_hot_low_passives |
|---|---|---|
| gain at 48, 100, 287 MHz (dB) | 0.31, 0.44, 0.32 | -8.96, -8.94, -9.23 |
| rejection at 48, 100, 287 MHz (dB) | 39.6, 39.5, 40.7 | 30.7, 30.7, 31.7 |
| bandwidth at 48, 100, 287 MHz (%) | 18.1, 17.9, 17.8 | 30.1, 29.6, 29.3 |

The gain, rejection, bandwidth, noise and start-up rows hold at every crossing. The CMFB margin and
the stability rows fail at the two hot crossings with low passives, where biquad B's node common
modes ring once the losses are gone (design note on common-mode ringing in biquad B). Before the
limit, ss_hot_low_passives had 67.4 degrees and no ringing code but -9 dB of gain.

## Locked corners after the change
Every locked row still holds. These figures moved by more than 0.2% between the design of commit
ced64c6 and this one; each pair is before and after, from `signoff sim signoff/nonet.toml` of the
same bench at the same corner on 2026-12-20 (the before runs on a copy of ced64c6 with the same
extraction).

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| ac | ss_hot | gain at 48, 100, 287 MHz (dB) | 3.73, 3.91, 4.21 | 4.43, 4.60, 4.62 |
| ac | ss_hot | rejection at 48, 100, 287 MHz (dB) | 42.65, 42.94, 45.28 | 43.90, 44.48, 44.00 |
| ac | ss_hot | bandwidth at 48, 100, 287 MHz (%) | 15.12, 15.09, 14.94 | 14.58, 14.62, 14.82 |
| ac | ss_hot | adj16_100 (dB) | 6.84 | 9.49 |
| ac | tt | gain, rejection, bandwidth at 287 MHz | 8.43 dB, 48.70 dB, 12.19% | 7.68 dB, 48.05 dB, 12.56% |
| ac | tt | adj16_100 (dB) | 12.60 | 12.73 |
| ac | ss_cold | gain, bandwidth at 287 MHz | 9.41 dB, 12.16% | 8.68 dB, 12.44% |
| ac | ss_cold | adj16_100 (dB) | 12.94 | 11.55 |
| ac | ff_cold | gain, rejection, bandwidth at 287 MHz | 8.28 dB, 48.64 dB, 11.76% | 7.51 dB, 47.82 dB, 12.18% |
| ac | ff_cold | adj16_100 (dB) | 11.00 | 10.68 |
| ac | ff_hot | gain, rejection, bandwidth at 287 MHz | 5.21 dB, 45.34 dB, 13.91% | 4.52 dB, 44.67 dB, 14.38% |
| ac | ff_hot | adj16_100 (dB) | 6.91 | 6.66 |
| noise | ss_hot, ss_cold, tt, ff_cold | vn_100 (nV/rtHz) | 23.55, 14.53, 16.48, 12.67 | 23.78, 15.11, 16.56, 12.63 |
| im3 | ss_hot | sat_margin (pair), tail, load (mV) | 53.66, 100.3, 87.3 | 58.60, 107.9, 106.9 |
| im3 | ss_hot | im3 (dBc) | -16.52 | -15.96 |
| im3 | ff_hot | sat_margin (cascode) (mV), im3 (dBc) | 63.27, -16.22 | 63.05, -16.17 |
| loss | ss_hot | loss_share (%) | 57.32 | 55.31 |
| idd | tt | idd (mA) | 23.32 | 23.51 |
| range | tt | fl_max, fl_min (MHz) | 233.3, 30.41 | 232.3, 30.30 |
| range | ff_cold | fl_max, fh_min (MHz) | 297.7, 78.63 | 298.8, 78.97 |

The range at ss_hot went from 180.1 to 175.9 MHz (fl_max) and from 339.1 to 331.2 MHz (fh_max,
still above the 310 MHz stretch), against the datasheet's figures of the clean-clone CI run of
a4847d6. The CMFB margin at ss_cold is 78.81 degrees (78.84 before), the start-up ratio at ss_cold
1.0131 (1.0137), and the stability bench finds no ringing code at ss_hot and ff_cold. At ss_cold
the lines carry 2.5% less than the core, which is the limit stage's own mirror error there, and
the noise moved with it. The range-H damping takes 0.7 to 0.8 dB off the 287 MHz gain at every
locked corner but ss_hot, where the limit gives it back.

## Attempts that did not hold
Each was simulated at the crossings named, with development decks of the bias block through the
project's benches, which are not kept in the project.

| Attempt | Figures | Why it was dropped |
|---|---|---|
| Every line cut to 0.8 and 0.65 of the core, at every corner | ss_hot_low_passives peak gain -2.7 to -1.3 dB (0.8) and 0.8 to 2.7 dB (0.65); ff_hot_low_supply 1.9 to 3.9 and 3.0 to 5.0 dB | A fixed cut takes the same share at every corner; at 0.75 the noise at ss_hot rose from 23.5 to 25.8 nV/rtHz |
| Limit through a pfet in series with each line's source | lines carried 22 uA against a 40 uA limit at ss_hot_low_passives | The two series devices share the headroom, so the smaller current is not copied |
| Limit as an nfet at vdd sinking the excess node directly | limit 43.5 uA at ss_hot and 57.9 uA at ss_hot_low_passives; gain -1.0 dB there | The nfet is in triode, so the limit followed the excess |
| nfet limit alone, full scale at 40 uA at ss_hot | ss_hot_low_passives gain 3.6 to 4.5 dB but noise 25.8 nV/rtHz; ss_hot noise 24.85 | Too close to the noise limit at ss_hot |
| nfet limit alone, 42 uA at ss_hot | ff_hot_low_supply gain 2.78 dB (48 MHz) and 2.98 dB (100 MHz) | ff kept 19% more current than ss |
| pfet term sourced straight into the limit's diode | ff over ss 1.13 at best | The pfet sat in triode at the diode's voltage |
| vcm lifted by the excess of the limit over the core at the top supply, cold | 0.3 uA at ss_cold_high_supply with one sink size, 4.1 uA and vcm at 1.74 V (gain -9.6 dB) with the next | The current lands in the pair replica's diode and a moves with it; no usable setting |

## Supply sweep
`make vdd-sweep` steps vdd from 1.62 to 1.98 V at the locked corners' process, temperature and
passives (the code and range pins follow the supply) and prints the peak gain at codes 0 and 63 of
both ranges. These are the end codes, not the channel codes, so they bracket the channel gains of
the ac bench. ff_hot at 1.62 V is ff_hot_low_supply, and ss_cold at 1.98 V is ss_cold_high_supply.

| vdd (V) | ff_hot: L0, L63, H0, H63 (dB) | ss_cold: L0, L63, H0, H63 (dB) |
|---|---|---|
| 1.62 | 3.74, 3.57, 4.21, 2.33 | 8.97, 8.91, 9.69, 7.04 |
| 1.68 | 4.10, 3.90, 4.56, 2.63 | 9.19, 9.13, 9.94, 7.33 |
| 1.74 | 4.35, 4.20, 4.87, 2.97 | 9.44, 9.47, 10.18, 7.57 |
| 1.80 | 4.54, 4.39, 5.12, 3.12 | 9.57, 9.55, 10.35, 7.75 |
| 1.86 | 4.62, 4.61, 5.35, 3.33 | 9.67, 9.80, 10.45, 7.87 |
| 1.92 | 4.76, 4.81, 5.53, 3.50 | 9.70, 9.82, 10.58, 8.02 |
| 1.98 | 4.99, 5.07, 5.78, 3.77 | 9.83, 10.03, 10.62, 8.02 |

The gain rises with the supply at both corners, by 1.2 to 1.6 dB at ff_hot and 0.9 to 1.0 dB at
ss_cold over the range, which is the supply split still at work. Range H's code 0 (390 to 420 MHz
at ss_cold) and range L's code 63 (below 30 MHz) pass 10 dB above 1.74 and 1.98 V at ss_cold, but
no channel sits there: the ac bench gives 9.47 to 9.90 dB at the channels at 1.98 V. At ff_hot and
1.62 V range H's code 63 (about 60 MHz, below range H's use) is at 2.3 dB, and the channels give
3.27 to 3.53 dB. The runs took 56 s (ff_hot) and 276 s (ss_cold) of CPU on 2026-12-20, with one
operating point at ss_cold ending in ngspice's transient fallback.

## Full stability sweep
`make crossed-stab` (every code of both ranges, `benches/stab.sp`) was run once at each crossing
on 2026-12-20, on the circuit of commit 92d0673.

| Crossing | Ringing codes of 128 | CPU (s) |
|---|---|---|
| ss_cold_high_supply | 0 | 559 |
| ff_cold_high_passives | 0 | 425 |
| ff_hot_low_supply | 125 (61 in range L, 64 in range H) | 554 |
| ss_hot_low_passives | 63 (every range-L code but one, none in range H) | 394 |

The cold crossings are clean at every code. At the hot crossings every ringing code is the node
common mode, as in the channel-and-carry deck, and range H at ss_hot_low_passives is clean.

## CPU time
CPU seconds of one run on one core of the shared 8-core machine at each crossing, from the runs
above. A full `signoff run` of the configuration runs the five benches at four crossings.

| Bench | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives | All four |
|---|---|---|---|---|---|
| ac | 162 | 34 | 48 | 73 | 317 |
| noise | 91 | 28 | 32 | 28 | 179 |
| cmfb | 49 | 38 | 45 | 156 | 288 |
| startup | 73 | 55 | 46 | 86 | 260 |
| stab | 191 | 226 | 133 | 145 | 695 |
| Total | 566 | 381 | 304 | 488 | 1739 |

The slowest run of each bench is ac 2.7 minutes, noise 1.5, cmfb 2.6, start-up 1.4 and stab 3.8,
and the configuration takes about 29 core-minutes in all. The machine carried other jobs, so a
repeated run differs by up to 30% (stab at ss_cold_high_supply took 266 s in an earlier run with
one neighbour per channel code). Most of ac's time at ss_cold_high_supply is three operating points
that end in ngspice's transient fallback.
