# Common-mode latch between the two integrators of a biquad

## What was seen
The first biquad at transistor level sat at its operating point, then left it within 20 ns with no
input at all. Node v2 went to 1.7 V while v3 fell to 0.4 V, then the pair swapped, a relaxation
oscillation of about 50 ns period. The CMFB gate lines barely moved.

## Cause
The common mode of an integrator's inputs reaches its outputs through the tails' output
conductance: a higher input common mode raises the sources, the tails' Vds and so their current.
In the `gm_unit` bench that was 0.23 mS per unit at L = 0.5, and 0.12 mS even at L = 2, against a
node common-mode conductance of about 0.1 mS (cascoded pair, PMOS loads). Each integrator therefore
had a common-mode gain of about -2.6 above the CMFB bandwidth, and the v2 to v3 to v2 loop, with two
inversions, had a positive gain of about 7. The slow CMFB amplifier only pulled it back, so it
relaxed.

## Fix
Each `gm_unit` now has a MIM from each output to its own load gate (0.38 pF at k = 1). Above the
CMFB amplifier's bandwidth the loads then act as a common-mode diode of about 0.27 gm, with no delay
through the gate line, while a differential signal sees the gate as a virtual ground. The
integrator's common-mode gain fell below 0.42 at every frequency (tt), and the biquad holds its
operating point. A first attempt with NMOS common-mode sinks on the sense node did not help because
the sense node was behind the CMFB attenuator; it was removed.

Figures are from `signoff sim` runs at tt on 2026-12-19 of development decks (a single gm_unit with its outputs held, a single integrator, a biquad with no input), which are not kept in the project.
