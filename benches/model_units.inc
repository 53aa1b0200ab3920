* model block: input and damping units at each k, range-H units enabled and idle
* Outputs are held at vcm, as the integrators' CMFB holds them in the filter.

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 bias
bhold hold 0 v = v(vcm)

* load gate lines from scaled replicas, as the CMFB sets them
XMRA gra vbna 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMRPA gra gra vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.8 L=1 nf=2 ad=4.176 as=8.352 pd=29.98 ps=59.96
XMRB grb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMRPB grb grb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.8 L=1 nf=2 ad=4.176 as=8.352 pd=29.98 ps=59.96

* biquad A
XG1AL g1al_ip g1al_in g1al_op g1al_on gra vbna vcas vdd 0 vdd 0 gm_unit k=0.65
XG1AH g1ah_ip g1ah_in g1ah_op g1ah_on gra vbna vcas vdd 0 vdd 0 gm_unit k=0.585
XG1AO g1ao_ip g1ao_in g1ao_op g1ao_on gra vbna vcas 0 vdd vdd 0 gm_unit k=0.585
XG2AL g2al_ip g2al_in g2al_op g2al_on gra vbna vcas vdd 0 vdd 0 gm_unit k=0.1
XG2AH g2ah_ip g2ah_in g2ah_op g2ah_on gra vbna vcas vdd 0 vdd 0 gm_unit k=0.11
XG2AO g2ao_ip g2ao_in g2ao_op g2ao_on gra vbna vcas 0 vdd vdd 0 gm_unit k=0.11

* biquad B
XG1BL g1bl_ip g1bl_in g1bl_op g1bl_on grb vbnb vcas vdd 0 vdd 0 gm_unit k=0.16
XG1BH g1bh_ip g1bh_in g1bh_op g1bh_on grb vbnb vcas vdd 0 vdd 0 gm_unit k=0.144
XG1BO g1bo_ip g1bo_in g1bo_op g1bo_on grb vbnb vcas 0 vdd vdd 0 gm_unit k=0.144
XG2BL g2bl_ip g2bl_in g2bl_op g2bl_on grb vbnb vcas vdd 0 vdd 0 gm_unit k=0.1
XG2BH g2bh_ip g2bh_in g2bh_op g2bh_on grb vbnb vcas vdd 0 vdd 0 gm_unit k=0.11
XG2BO g2bo_ip g2bo_in g2bo_op g2bo_on grb vbnb vcas 0 vdd vdd 0 gm_unit k=0.11
