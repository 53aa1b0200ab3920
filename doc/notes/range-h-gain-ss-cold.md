# Range H gain over 10 dB at ss_cold

## What was seen
With the filter on the extracted integrator, the gain at 287 MHz reached 10.42 dB at ss_cold
against a limit of 10 dB (CI run on a clean clone of 45311ae). On the schematic it had been
9.7 dB.

## Cause
Each Gm cell's range-H unit is 0.9 times its range-L unit, so range H has 1.9 times the Gm of
range L while the node losses stay about the same. The losses are then a smaller share of the
damping in range H, and its Q and gain are higher. At ss_cold the losses are smallest. The
drawn bank, with its smaller upper switches and no fixed part, moved the 287 MHz channel to a
code where the gain was 0.7 dB higher than on the schematic.

## Fix
The range-H part of each biquad's damping unit (XG2H) is 1.1 times k2 instead of 0.9. Range L is
unchanged. At 287 MHz the gain is now 9.41 dB at ss_cold and 4.21 dB at ss_hot, rejection at ss_hot
is 45.3 dB, and the supply current at tt rose from 23.23 to 23.32 mA.

Figures are from `signoff sim` runs of the ac bench at ss_cold, ss_hot and ff_cold and of the idd
bench at tt on 2026-12-20; the CI run named in the Nonet-Tracker datasheet repeats them at every corner.
