# Common-mode ringing in biquad B at the hot, low-passive crossings

## What was seen
Once the bias limited the tail current at 1.62 V and 105 C, the filter's gain came back into its
window at ff_hot_low_supply and ss_hot_low_passives, but the stability bench found the node common
modes ringing in the late window: 37 codes at ff_hot_low_supply (both ranges, up to 0.73 V peak to
peak) and 20 at ss_hot_low_passives (range L only, up to 14 mV). ff_hot_low_supply already rang
before the limit, at 48 codes and up to 0.63 V. The CMFB bench agrees. The loops of biquad B's nodes 2
and 3 cross unity three times, with a second crossing between 24 and 45 MHz, and their worst margin
is below zero.

| Crossing | Design | Worst CMFB margin (deg) | Loop | Ringing codes |
|---|---|---|---|---|
| ss_hot_low_passives | before the limit | 67.4 | 3b, range L, code 63 | 0 |
| ss_hot_low_passives | with the limit | -11.2 | 2b, range L, code 0 | 20 |
| ff_hot_low_supply | before the limit | 42.5 | 3b, range L, code 63 | 48 |
| ff_hot_low_supply | with the limit | -31.2 | 2b, range L, code 0 | 37 |

At the locked ss_hot, which has the same current and the high passives, the same loops improved
(3b at range L, code 0 went from 67.0 degrees with a second crossing to 98.6 with one) and the
stability bench finds no ringing code.

## Cause
The node losses that the limit takes away were also the common-mode damping of biquad B. The
common mode of node 2 reaches node 3 and back through the split tails of the resonator units, and
at these crossings the low MIM corner makes each unit's common-mode feedforward capacitor smaller
against the load gates it drives, so the fast path that holds the node common mode is weaker. Node 2
also carries the output followers, whose input turns lossy to negative with a capacitive load,
and the mixer model loads them differentially only. We have not separated these two in a run.

## What was tried in the bias block
Each was run with the CMFB bench at the crossing named.

| Change | Crossing | Worst margin (deg) |
|---|---|---|
| limit on every line (the design) | ss_hot_low_passives | -11.2 |
| vbn_c line left at the core's current (CMFB amplifiers and followers at full current) | ss_hot_low_passives | -26.2 |
| vbn_c line at 0.7 of the limited current, load replica resized to keep its current | ss_hot_low_passives | -19.1 |
| vcm tap at 0.35 of the window instead of 0.25 | ff_hot_low_supply | 8.2 |
| vcm tap at 0.15 of the window | ff_hot_low_supply | -35.6 |

None of them brings the loop near 60 degrees, and a margin that swings this much with the tap is a
resonance sitting near unity gain rather than a slow amplifier. The fix belongs where the damping
is: a common-mode path in the integrator or at the followers that holds the node common mode at
20 to 50 MHz without adding differential loss. That is outside the bias, and the integrator is
being redrawn, so it stays open.

Figures are from `signoff sim signoff/crossed.toml stab` and `cmfb` at the crossings on 2026-12-20
(the circuit of commit 92d0673, and the bias block of ced64c6 for the design before the limit), except the
42.5 degrees before the limit at ff_hot_low_supply, which is from `make crossed` on 9dcd942. The
variants in the second table are development copies of the bias block run through the same
benches, which are not kept in the project.
