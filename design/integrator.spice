* integrator
.subckt integrator inp inn outp outn senp senn vcmfb vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss
XL inp inn outp outn vcmfb vbn vcas vdd vss vdd vss gm_unit k=1
XH inp inn outp outn vcmfb vbn vcas rng rngb vdd vss gm_unit k=0.9
XC senp senn vcm vcmfb vbnc vdd vss cmfb
XB outp outn d0 d1 d2 d3 d4 d5 vdd vss cap_bank

* estimated wire loads
* The outputs run over the whole bank to reach every unit's top plate.
CWP outp vss 80f
CWN outn vss 80f
CWF vcmfb vss 30f
.ends
