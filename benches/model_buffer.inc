* model block: the output buffer into the mixer model, and the input coupling network

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias
bhold hold 0 v = v(vcm)

* buffer and mixer model
XBUF buf_ip buf_in buf_op buf_on vbnc vdd 0 buffer
XRL buf_op buf_on 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP buf_op 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN buf_on 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* input coupling, from the pins to biquad A's input
XC1 cpl_ip cpl_op sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 cpl_in cpl_on sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XR1 cpl_op vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
XR2 cpl_on vcm 0 sky130_fd_pr__res_high_po w=0.35 l=21
