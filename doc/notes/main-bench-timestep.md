# Main bench stopping during the supply ramp

## What was seen
The main bench stopped with "timestep too small" while the supply passed 0.4 to 0.9 V, first on a
behavioural supply, then on a plain PWL source, with the step limited to 100 ps for the 300 MHz
tone. The start-up bench stopped the same way on its 20 us ramp.

## Cause
Not found in full. The failures moved with the step limit and the integration method, not with the
tones: with the tones off the bench still stopped, and with the trapezoidal rule replaced by Gear
and the step limit raised to 1 ns both benches ran through at every corner.

## Fix
Both benches use `.option method=gear rshunt=1e12`, and main limits the step to 1 ns and samples
its 100 ns window at 50 ps through `linearize`. At tt main gives 43.0 dB, against 47.3 dB from the
ac bench at the same channel: the transient also carries the 100 MHz tone's own third harmonic.
What happens in the filter at 0.4 to 0.9 V of supply has not been looked at yet.
