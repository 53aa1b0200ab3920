# Main and start-up benches reading a dead operating point at ff_cold

## What was seen
With the replica bias, the main bench at ff_cold found no code (every AC run of its search gave
-200 dB), and the start-up bench gave a ratio of 0 at code 63.

## Cause
At ff_cold, code 63, ngspice's operating point did not converge in gmin or source stepping and fell
back to a transient operating point. That one starts from the supply's PWL at time 0, which both
benches ramp from 0 V, so it settled with everything off. The start-up bench then took its supply
value from that operating point and ramped to 0 V. The ac and noise benches, whose supply is plain
DC, land on the live state through the same fallback.

## Fix
Both benches take the supply from the source's DC value and hold the PWL flat at it while they
solve the operating point and search the code, then restore the ramp for the transient. main now
gives 50.4 dB at ff_cold and the start-up ratio is 1.002 there. A keeper on the load replica's
diode node made the operating point converge but stopped the transient at ss_cold with a time step
too small, so it was not kept.

Figures are from `signoff sim` runs of the main and start-up benches at ff_cold and ss_cold on
2026-12-20.
