* model block: the integrator at code 0 in both ranges, and with each bank bit alone
* The outputs float in common mode, so that the cell's own CMFB holds them.

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 bias
bhold hold 0 v = v(vcm)
vhi hi 0 {vdig}
vrh rh 0 {vdd}

* biquad A, range L
XL0 il0_ip il0_in il0_op il0_on il0_op il0_on fl0 vcm vcas vbna vbnc 0 rh 0 0 0 0 0 0 vdd 0 integrator
XL1 il1_ip il1_in il1_op il1_on il1_op il1_on fl1 vcm vcas vbna vbnc 0 rh hi 0 0 0 0 0 vdd 0 integrator
XL2 il2_ip il2_in il2_op il2_on il2_op il2_on fl2 vcm vcas vbna vbnc 0 rh 0 hi 0 0 0 0 vdd 0 integrator
XL3 il3_ip il3_in il3_op il3_on il3_op il3_on fl3 vcm vcas vbna vbnc 0 rh 0 0 hi 0 0 0 vdd 0 integrator
XL4 il4_ip il4_in il4_op il4_on il4_op il4_on fl4 vcm vcas vbna vbnc 0 rh 0 0 0 hi 0 0 vdd 0 integrator
XL5 il5_ip il5_in il5_op il5_on il5_op il5_on fl5 vcm vcas vbna vbnc 0 rh 0 0 0 0 hi 0 vdd 0 integrator
XL6 il6_ip il6_in il6_op il6_on il6_op il6_on fl6 vcm vcas vbna vbnc 0 rh 0 0 0 0 0 hi vdd 0 integrator

* biquad A, range H, code 0: the bits' own admittances are taken from range L
XH0 ih0_ip ih0_in ih0_op ih0_on ih0_op ih0_on fh0 vcm vcas vbna vbnc rh 0 0 0 0 0 0 0 vdd 0 integrator

* biquad B's bias, code 0 only: the bank's bits do not depend on it
XLB ilb_ip ilb_in ilb_op ilb_on ilb_op ilb_on flb vcm vcas vbnb vbnc 0 rh 0 0 0 0 0 0 vdd 0 integrator
XHB ihb_ip ihb_in ihb_op ihb_on ihb_op ihb_on fhb vcm vcas vbnb vbnc rh 0 0 0 0 0 0 0 vdd 0 integrator

* An on bit's switch nodes sit at 0 V, which nothing outside the bank reaches at DC; without these
* hints the operating point falls back to gmin stepping at the cold corners.
.nodeset v(xl1.xb_xp0)=0 v(xl1.xb_xn0)=0 v(xl2.xb_xp1)=0 v(xl2.xb_xn1)=0
+ v(xl3.xb_xp2)=0 v(xl3.xb_xn2)=0 v(xl4.xb_xp3)=0 v(xl4.xb_xn3)=0
+ v(xl5.xb_xp4)=0 v(xl5.xb_xn4)=0 v(xl6.xb_xp5)=0 v(xl6.xb_xn5)=0
