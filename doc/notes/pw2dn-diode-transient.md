# Transient stopping on the buffer's p-well diode

## What was seen
The main bench stopped with "timestep too small" while the supply ramp passed 0.4 to 0.9 V, on a
behavioural supply and on a plain PWL source alike, and with or without the input tones. The
start-up bench stopped the same way, on its 20 us ramp at ff_cold and, once the CMFB's gate-line
MIM had gone, about 30 ns after its 10 ns ramp at tt. Gear integration and longer step limits got
some runs through, at the cost of 4 to 5 dB of error on the main bench's rejection.

## Cause
The kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn), on each
follower's source. While the bias is still starting, the buffer's sinks are off and its outputs
float on these diodes. With the two diodes taken out, the same start-up run finished with a ratio
of 1.0001, and the main bench ran with the trapezoidal rule at 100 ps steps. The same model gave
noisy harmonics in the buffer's HD3 runs.

## Fix
The junction is carried as a capacitor of 190 fF from each output to vdd, its value at 1.35 V
reverse from the same model by AC (186 fF at tt, 213 fF at ss_cold, 149 fF at ff_hot). It is an
estimate in the same sense as a wire load, and goes when the buffer is drawn and extracted. Both
benches are back to ngspice's default integration; main limits the step to 100 ps for the
300 MHz tone and gives 46.2 dB at tt, against 47.3 dB from the ac bench at the same channel.

Figures are from `signoff sim` runs of the start-up and main benches on 2026-12-19 and from an AC run of the diode alone in a development deck, which is not kept in the project.
