* biquad
.subckt biquad inp inn outp outn vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss k1=0.367 k2=0.167

* resonator
XI1 v3n v3p outp outn f2 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator
XI2 outp outn v3p v3n f3 vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss integrator

* input and damping units on node 2
XG1L inp inn outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k1}
XG1H inp inn outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={0.9*k1}
XG2L outn outp outp outn f2 vbn vcas vdd vss vdd vss gm_unit k={k2}
XG2H outn outp outp outn f2 vbn vcas rng rngb vdd vss gm_unit k={0.9*k2}

* estimated wire loads
CW1 outp vss 30f
CW2 outn vss 30f
CW3 v3p vss 30f
CW4 v3n vss 30f
.ends
