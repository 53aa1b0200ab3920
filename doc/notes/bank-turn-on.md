# Bank bits turn on late at ss_cold

## What was seen
The search first held each code for 6 us before restarting the detector, on the strength of bit 5
taking about 4 us to turn off. The model bench's bank deck (`benches/model_bank.inc`) then showed
the opposite edge to be the slow one. At ss_cold, 0.2 us after every bit was switched on, the
output node carried only 4% of the bank's added capacitance (2.6 pF against 18.7 pF settled), and
bit 5's switch nodes took 4.8 us to fall 90% of the way (2.1 us time constant). At tt bit 5's
nodes fall in the same 90% in 1.7 us. Turning off is quick by comparison: 0.2 us after all bits
go off, 0.2% of the bank's capacitance is left at ss_cold, and it follows the nodes' slow rise
(up to 3.6 us time constant) as their junctions charge.

## Cause
An off bit's pull-ups hold its switch nodes at vdd. When the bit turns on, the switch's gate rises
to vdig, which at ss_cold equals vdd, so the switch has no gate drive until the bit's weak
pull-down (W 0.42 um, L 8 um) has brought the nodes down by a threshold. The pull-downs were sized
to keep the common mode of the resonator nodes undisturbed, and the upper bits' MIMs make their
nodes the slowest.

## Fix
The search now waits 12 us after each code change (`SETTLE_CYCLES` = 240 at 20 MHz). With the
model's measured time constants, bit 5 then has about 0.3% of its capacitance missing at ss_cold
when the detector restarts, well under one code. A search takes about 0.95 ms. Stronger
pull-downs would shorten the wait but need the bank redrawn, and the common-mode hold checked
again.

The first bank deck ran the outputs open in differential mode, and its operating point did not
converge at ss_cold, since the open integrator leaves the outputs' difference to its offset.
A 200 kOhm resistor across the outputs sets it. It adds to the conductance that the 20 MHz test
current reads, and the deck takes the capacitance from the susceptance alone.

Figures are from the bank deck run by hand in ngspice at tt and ss_cold, with the corner header
and netlist of `signoff sim` runs of the model bench on 2026-12-20; the CI run of a4847d6 runs
the deck at every corner.
