* integrator
.subckt integrator inp inn outp outn vcmfb vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss
XL inp inn outp outn vcmfb vbn vcas vdd vss vdd vss gm_unit k=1
XH inp inn outp outn vcmfb vbn vcas rng rngb vdd vss gm_unit k=0.9
XC outp outn vcm vcmfb vbnc vdd vss cmfb
XB outp outn d0 d1 d2 d3 d4 d5 vdd vss cap_bank

* estimated wire loads
CWP outp vss 40f
CWN outn vss 40f
CWF vcmfb vss 20f
.ends
