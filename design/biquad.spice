* biquad
* biquad_open brings out the resonator's inner connections (integrator inputs, damping inputs,
* CMFB sense inputs) so that a bench can open a loop; biquad closes them.
.subckt biquad_open inp inn outp outn v3p v3n r3p r3n r2p r2n g2p g2n s2p s2n s3p s3n vcm vcas vbn vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss k1=0.4 k2=0.1

* resonator
XI1 r3n r3p outp outn s2p s2n f2 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator
XI2 r2p r2n v3p v3n s3p s3n f3 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator

* input and damping units on node 2
XG1L inp inn outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k1}
XG1H inp inn outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={0.9*k1}
XG2L g2n g2p outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k2}
XG2H g2n g2p outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={1.25*k2}   ; node losses are a smaller share in range H: at 0.9*k2 the gain at 287 MHz reached 10.4 dB at ss_cold, and at 1.1*k2 10.3 dB at ss, -40 C, 1.98 V

* power-down
* Every load gate goes to vdd and every node is clamped there, so the loads carry no leakage and
* the next stage's gates sit at a defined level.
XPF2 f2 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPF3 f3 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2P outp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2N outn en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3P v3p en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3N v3n en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
CW1 outp vss 30f
CW2 outn vss 30f
CW3 v3p vss 30f
CW4 v3n vss 30f
.ends

.subckt biquad inp inn outp outn vcm vcas vbn vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss k1=0.4 k2=0.1
X inp inn outp outn v3p v3n v3p v3n outp outn outp outn outp outn v3p v3n vcm vcas vbn vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss biquad_open k1={k1} k2={k2}
.ends
