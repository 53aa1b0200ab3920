# Block benches at the crossed corners

The locked corners pair slow devices with high passives, cold with the bottom supply, and so on.
We ran the shortest bench of each block once at four crossings that the specification's ranges
allow, with `make crossed` (configuration `benches/crossed.toml`):

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low |
| ss_hot_low_passives | ss | 1.62 V | 105 C | low |
| ff_cold_high_passives | ff | 1.98 V | -40 C | high |

## Results
| Bench | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives |
|---|---|---|---|---|
| range: fl_min, fl_max, fh_min, fh_max (MHz) | 27.5, 214, 51.9, 404 | 35.1, 240, 66.9, 451 | 34.0, 223, 64.3, 415 | 28.8, 232, 54.4, 437 |
| range: peak gain at codes 0 and 63 (dB) | 9.3 to 11.3 | 0.2 to 1.3 | -8.9 to -8.6 | 8.0 to 9.8 |
| gm_unit: Gm (mS), IM3 (dBc), margin (mV) | 6.19, -28.0, 177 | 6.18, -38.7, 115 | 5.95, -43.1, 74 | 6.45, -25.6, 195 |
| buffer gain (dB) | -1.12 | -1.09 | -1.01 | -1.17 |
| cmfb: worst margin (deg), loop | 75.8, 3a | 32.6, 3b range L code 63 | 54.8, 3b range L code 63 | 75.2, 3a |
| startup ratio | 1.007 | 0.993 | 1.002 | 1.008 |

## What failed
- ss_hot_low_passives: the filter loses its gain (-8.6 to -8.9 dB at the end codes). Low poly
  raises the beta multiplier's current (it goes as 1/R squared), and slow devices at 105 C and
  1.62 V then have no headroom left for it, so the loads fall into triode and the node losses
  swamp the damping. ff_hot_low_supply is on the same path (0.2 to 1.3 dB).
- The CMFB loop of biquad B's node 3, range L, code 63, has 32.6 degrees at ff_hot_low_supply and
  54.8 at ss_hot_low_passives. In range L only the k = 1 units hold its fast common-mode path.
- ff_cold_high_passives: the start-up bench first gave no figure, because the operating point at
  code 63 fell back to a transient one at 0 V supply and the bench ramped to that value. The bench
  now holds its supply flat for the operating point (see `main-op-fallback.md`) and gives 1.008.

None of these corners is in the locked set, so no row fails. The gain and the loop stand in
`signoff/pending` with their figures until they are mended: the gain at low passives needs the bias current to stop following
1/R squared where the supply is low, and the loop needs more of the feedforward path on biquad B's
node 3.

Figures are from `signoff sim benches/crossed.toml range gm_unit buffer cmfb startup` on
2026-12-20 with the design of commit d73a155, and the start-up figure at ff_cold_high_passives from
a rerun of that bench after its fix.

## Rerun on the drawn integrator
`make crossed` was run again once the filter benches simulated the extracted integrator (the bank
with smaller upper switches and no fixed part, range H's damping unit at 1.1 k2), on the design of
commit 9dcd942 on 2026-12-20.

| Bench | ss_cold_high_supply | ff_hot_low_supply | ss_hot_low_passives | ff_cold_high_passives |
|---|---|---|---|---|
| range: fl_min, fl_max, fh_min, fh_max (MHz) | 26.7, 224, 50.7, 422 | 33.5, 233, 63.5, 438 | 32.5, 219, 61.4, 409 | 27.6, 237, 52.5, 447 |
| range: peak gain at codes 0 and 63 (dB) | 8.9 to 11.5 | -0.3 to 1.3 | -9.5 to -8.8 | 7.8 to 10.0 |
| gm_unit: Gm (mS), IM3 (dBc), margin (mV) | 6.19, -28.0, 177 | 6.18, -38.7, 115 | 5.95, -43.1, 74 | 6.45, -25.6, 195 |
| buffer gain (dB) | -1.12 | -1.09 | -1.01 | -1.17 |
| cmfb: worst margin (deg), loop | 77.1, 3a | 42.5, 3b range L code 63 | 67.4, 3b range L code 63 | 77.0, 3a |
| startup ratio | 1.008 | 0.995 | 1.003 | 1.007 |

The gain still collapses with low passives at 105 C and 1.62 V. Biquad B's node-3 loop has
42.5 degrees at ff_hot_low_supply, better than before, and 67.4 at ss_hot_low_passives, which now
meets the 60 degrees. Both items stay in `signoff/pending`.
