* mixer model at the filter's output: 1 kOhm differential, 0.5 pF a side
.subckt mixer_load outp outn
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends
