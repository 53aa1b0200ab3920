# Gain and Q falling at the hot corners

## What was seen
With L = 0.5 PMOS loads the filter's gain at 100 MHz was 8.1 dB at tt and -1.4 dB at ss_hot, with
the bandwidth widening from 12% to 21%.

## Cause
The loads set most of each node's loss, and at 1.62 V and 105 C they sit close to the triode edge
(saturation margin 0.11 V with vcm at 1.175 V). Their output conductance rose 2.5 times from tt to
ss_hot (0.13 to 0.32 mS at k = 1), while Gm fell by 20% with the constant-gm bias.

## Fix, in part
The loads went to L = 1 and W = 480 um at k = 1, which lowered their saturation voltage, and Gm2
was raised (k = 0.1) so that it sets more of the damping. ss_hot now gives 1.3 dB at 100 MHz and
16% bandwidth, and rejection holds at every corner (41.6 dB or more). The gain rows at ss_hot stay
open; the next budget has to give the loads more headroom at 1.62 V (a lower vcm at hot, a
smaller source swing) or make the damping independent of them.

The gains and bandwidths are from `signoff sim` runs of the ac bench on 2026-12-19; the output conductances are from a development deck of one unit with its outputs driven, which is not kept in the project.
