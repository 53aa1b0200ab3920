# Cell bench figures moved by its own output sources

## What was seen
The gm_unit bench gave a tail saturation margin of +247 mV with L = 0.5 loads and -24 mV with
L = 1 loads, although the loads cannot reach the tails while the outputs are held.

## Cause
The sources that hold the unit's outputs were tied to the bias block's vcm. The difference between
load and tail current flowed into vcm, a weak shunt-regulated node, and pulled it from 1.15 V to
0.93 V or 1.25 V. The cmfb bench held the next biquad's node the same way.

## Fix
Both benches hold their nodes at a behavioural copy of vcm (`bhold`), which draws nothing from it.
The tail margin then reads 174 mV at tt with either load.

Figures are from `signoff sim` runs of the gm_unit bench at tt on 2026-12-19.
