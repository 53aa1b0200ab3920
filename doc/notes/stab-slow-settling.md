# Ringing count of 73 codes from slow common-mode settling

## What was seen
The first stab run at tt counted 73 ringing codes, all from the node common-mode sums; the
differential output had fallen by 40 dB or more after 20 periods at every code.

## Cause
The supply kick moves the bias lines, and the node common mode follows them back at the CMFB
amplifier's pace, over hundreds of ns. At high codes 20 periods of the filter are only a few tens of
ns, so a slow drift with no oscillation in it fell less than 6 dB between the two windows.

## Fix
A common-mode sum counts as ringing only when it also keeps more than 5 mV peak to peak in the late
window; the differential output keeps the plain 6 dB rule. A sustained oscillation after a 50 mV
supply kick is far above 5 mV. With the faster CMFB amplifier the run gives 0 codes at every corner.

Figures are from `signoff sim` runs of the stab bench at tt on 2026-12-19.

## Later change
The period-scaled windows could not see a common-mode ring at the CMFB loops' crossover (5 to 30
MHz) at the high codes, where 24 periods of the filter last only about 50 ns. The common mode of
all four nodes is now judged in the same windows at every code, 50 to 250 ns and 450 to 650 ns
after the kick, and counts when it keeps more than half its early peak to peak and more than
0.1 mV. The late common mode stays at 10 uV or less at every corner, and a copy with one
feed-forward MIM removed keeps more than 1 V. Operating-point hints and a time step that follows
the differential ring keep each corner's run at 5 to 7 minutes on one core; a copy that oscillates
at every code takes about 25 minutes.

Figures are from `signoff sim` runs of the stab bench at the five corners on 2026-12-20, and from
two unstable copies of the design at tt, which are not kept in the project.
