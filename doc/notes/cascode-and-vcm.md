# Integrator Q of 2.5 from the input pair's output conductance

## What was seen
The first biquad peaked at -1.3 dB with a Q of 2.5, against a planned gain of 2.2 (6.8 dB) and Q of 6.

## Cause
The lvt input pair at L = 0.15 has an output conductance of 0.63 mS at 1 mA. Even with the
degeneration it left about 0.44 mS of loss per unit at each node, more than the damping Gm2 itself.

## Fix
An lvt cascode (48 um at k = 1) sits on each drain, with its gate on a line `vcasc` one I*R above
vcm from the bias block. To keep the split tails saturated under the cascode, vcm moved from 1.0 V
to 1.15 V (the bias block's poly ratio, 1.35 times a tail-type Vgs). The pair's own loss then fell
to a few percent of Gm; the PMOS loads (0.28 mS per unit at L = 0.5) are now the main loss, which is
why Gm2 ended up small (k = 0.04).

Figures are from `signoff sim` runs at tt on 2026-12-19 of a development deck of biquad A alone with ideal bias, which is not kept in the project.
