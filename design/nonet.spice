* nonet
* nonet_open brings out both biquads' inner connections for the loop and node benches; nonet closes
* them and is the filter.
.subckt nonet_open inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd vss
+ v2ap v2an v3ap v3an r3ap r3an r2ap r2an g2ap g2an s2ap s2an s3ap s3an
+ v2bp v2bn v3bp v3bn r3bp r3bn r2bp r2bn g2bp g2bn s2bp s2bn s3bp s3bn
+ ka1=0.65 ka2=0.1 kb1=0.16 kb2=0.1

* bias
XBIAS vbna vbnb vbnc vcm vcas en enb vdd vss bias

* range decode
XM1 rngb range vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 rngb range vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rng rngb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 rng rngb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable decode
XM5 enb enable vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 enb enable vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 en enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 en enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input coupling
XC1 inp xp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 inn xn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR1 xp vcm vss sky130_fd_pr__res_high_po w=0.35 l=21
XR2 xn vcm vss sky130_fd_pr__res_high_po w=0.35 l=21

* filter
XA xp xn v2ap v2an v3ap v3an r3ap r3an r2ap r2an g2ap g2an s2ap s2an s3ap s3an vcm vcas vbna vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss biquad_open k1={ka1} k2={ka2}
XB v2ap v2an v2bp v2bn v3bp v3bn r3bp r3bn r2bp r2bn g2bp g2bn s2bp s2bn s3bp s3bn vcm vcas vbnb vbnc rng rngb en d0 d1 d2 d3 d4 d5 vdd vss biquad_open k1={kb1} k2={kb2}

* output
XOUT v2bp v2bn outp outn vbnc enb vdd vss buffer
.ends

.subckt nonet inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd vss
X inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd vss
+ v2ap v2an v3ap v3an v3ap v3an v2ap v2an v2ap v2an v2ap v2an v3ap v3an
+ v2bp v2bn v3bp v3bn v3bp v3bn v2bp v2bn v2bp v2bn v2bp v2bn v3bp v3bn
+ nonet_open
.ends
