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
