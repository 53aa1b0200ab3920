* biquad
* biquad_open brings out the resonator's inner connections (integrator inputs, damping inputs,
* CMFB sense inputs) so that a bench can open a loop; biquad closes them.
.subckt biquad_open inp inn outp outn v3p v3n r3p r3n r2p r2n g2p g2n s2p s2n s3p s3n vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss k1=0.4 k2=0.1

* resonator
XI1 r3n r3p outp outn s2p s2n f2 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator
XI2 r2p r2n v3p v3n s3p s3n f3 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator

* input and damping units on node 2
XG1L inp inn outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k1}
XG1H inp inn outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={0.9*k1}
XG2L g2n g2p outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k2}
XG2H g2n g2p outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={1.25*k2}   ; node losses are a smaller share in range H: at 0.9*k2 the gain at 287 MHz reached 10.4 dB at ss_cold, and at 1.1*k2 10.3 dB at ss, -40 C, 1.98 V

* estimated wire loads
CW1 outp vss 30f
CW2 outn vss 30f
CW3 v3p vss 30f
CW4 v3n vss 30f
.ends

.subckt biquad inp inn outp outn vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss k1=0.4 k2=0.1
X inp inn outp outn v3p v3n v3p v3n outp outn outp outn outp outn v3p v3n vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss biquad_open k1={k1} k2={k2}
.ends
