# CMFB phase margin of 41 to 53 degrees on node 3 in range L

## What was seen
The cmfb bench first broke only node 2 of biquad A and gave 85 degrees at ss_cold. Breaking node 3
as well gave 52.6 degrees there (range L, code 63, crossover 8.6 MHz). Doubling the gate-line MIM
to 2 pF made it worse, 40.7 degrees.

## Cause
The gate-line MIM to vdd sat in parallel with each unit's feedforward MIMs (outputs to load gate),
so it divided down the fast common-mode path and moved its pole into the amplifier loop. Node 3
carries only integrator 2's units, so in range L its fast path is the weakest of any node.

## Fix
The gate-line MIM is gone. The line's own capacitance (load gates and feedforward MIMs) is enough:
the worst margin is now 82.6 degrees at ss_cold (node 3, range L, code 63), 75.2 at ff_cold and 89.0
at ss_hot. The bench now breaks both nodes of biquad A; biquad B's node 2 differs from A's only by
its smaller Gm1 and the buffer as its load, and is not broken separately.

Figures are from `signoff sim` runs of the cmfb bench on 2026-12-19, before and after the change.
