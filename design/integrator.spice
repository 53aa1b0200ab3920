* integrator
.subckt integrator inp inn outp outn senp senn vcmfb vcm vcas vbn vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd vss
XL inp inn outp outn vcmfb vbn vcas vdd vss vdd vss l_sa l_sb l_ma l_mb l_cn l_cp l_gl l_gt gm_cell k=1
XH inp inn outp outn vcmfb vbn vcas rng rngb vdd vss h_sa h_sb h_ma h_mb h_cn h_cp h_gl h_gt gm_cell k=0.9
XC senp senn vcm vcmfb vbnc vdd vss cmfb
XB outp outn d0 d1 d2 d3 d4 d5 vdd vss cap_bank
.ends
