# Start-up bench that never ramped the supply

## What was seen
The first start-up runs reported a supply current of zero after the ramp, and the 20 us ramp
stopped with "timestep too small".

## Cause
The bench read the settled supply from the operating point, but its `.save` kept only the supply
current, so `v(vdd)` was empty and the PWL that `alter` wrote had no end value. The supply stayed at
0 V. A behavioural supply (`bvdd`) tried before it failed to converge on the slow ramp.

## Fix
The bench saves `v(vdd)` and alters the PWL of the plain supply source with numeric times
(10e-9, 20e-6). The pins follow `v(vdd)` through their B sources.
