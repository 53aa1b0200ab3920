# PMOS loads out of the CMFB's reach at 1.62 V

## What was seen
With pfet_01v8 loads (L = 0.5) the CMFB held the load gates at 0.60 V at tt to carry 1 mA.

## Cause
pfet_01v8 has a threshold of 0.99 V at tt and 1.12 V at ss_cold (load bench, L = 0.5). At 1.62 V the
gates would have to sit near 0.3 V, below what the CMFB's NMOS pair can pull its output to.

## Fix
The loads are pfet_01v8_lvt (0.43 V at tt, 0.67 V at ss_cold, 0.17 V at ff_hot), so the gate line
stays between about 0.75 V and 1.6 V over the corners. The CMFB mirror is lvt for the same reason.

The thresholds are from a `signoff sim` run of 2026-12-19 of a development deck (one device of each type at L = 0.5), which is not kept in the project.
