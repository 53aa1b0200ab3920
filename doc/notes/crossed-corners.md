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
| ss_hot | 42.8 | 43.7 | 41.3 |
| ff_cold | 42.9 | 138.6 | 43.3 |
| ff_hot | 65.0 | 75.4 | 65.6 |
| ss_hot_low_passives | 70.5 | 43.7 | 41.6 |
| ff_hot_low_supply | 62.7 | 47.6 | 45.8 |
| ss_cold_high_supply | 29.8 | 128.1 | 30.2 |
| ff_cold_high_passives | 27.6 | 138.6 | 28.3 |

The core column is the reference branch, the lines column is what every line copies. The limit
takes about 4% off at ss_hot, where it sits close to the core's current, and that is the only locked
corner where it acts. The two extra branches cost 0.2 mA at tt.

The supply split (three quarters of a supply change on the loads' VSD) is not mended by the bias.
Its cold, high-supply end left the 287 MHz gain at 10.3 dB at ss_cold_high_supply, and the range-H
damping unit of each biquad (XG2H in the biquad) went from 1.1 to 1.25 times k2 for it. That takes
0.85 dB off range H at that corner and about 0.6 dB at the others.

## Results
Figures from `signoff sim signoff/crossed.toml` of each bench at each crossing, on 2026-12-20,
commit RESULTS_COMMIT.

RESULTS_TABLE

The gain, rejection, bandwidth, noise and start-up rows hold at every crossing. The CMFB margin and
the stability rows fail at the two hot crossings with low passives, where biquad B's node common
modes ring once the losses are gone (design note on common-mode ringing in biquad B). Before the
limit, ss_hot_low_passives had 67.4 degrees and no ringing code but -9 dB of gain.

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
SWEEP

## Full stability sweep
STABFULL

## CPU time
CPU seconds of one run on one core of the shared 8-core machine at each crossing, from the runs
above. A full `signoff run` of the configuration runs the five benches at four crossings.

CPUTABLE
