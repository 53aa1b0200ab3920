* operating-point hints of the filter benches, with the nodes they are read from
* Without them most operating points fall back to gmin stepping, up to 10000 iterations at ff_cold.
* The levels come from a first operating point, and the deck is then re-read (reset), since
* fixed levels are not close enough: the filter nodes sit inside the CMFB loops, and the
* inner nodes of an idle range-H unit are held only by leakage. Range H's first operating point
* is solved on range L's levels. The hints stay at or above the biquad level, except for
* the bank bits' terminals (0 V when the bit is on), which nothing outside the bank reaches at DC;
* without them every code but 0 falls back to gmin stepping at ss_cold and ff_cold. They carry the
* extracted integrator's net names (xb_xp0), and a renamed net would only draw a warning.
.param hint_range=0 hint_a=1.18 hint_b=1.18 hint_f2a=1.08 hint_f3a=1.08 hint_f2b=1.07 hint_f3b=1.07
+ hint_vbna=0.72 hint_vbnb=0.73 hint_vbnc=0.77 hint_vcm=1.18 hint_vcas=1.44
+ hint_src_g1a=0.9 hint_drn_g1a=1.16 hint_src_g2a=0.84 hint_drn_g2a=1.11
+ hint_src_g1b=0.86 hint_drn_g1b=1.14 hint_src_g2b=0.83 hint_drn_g2b=1.11
.nodeset v(xdut.x.rng)={hint_range*vdd} v(xdut.x.rngb)={(1-hint_range)*vdd}
.nodeset v(xdut.v2ap)={hint_a} v(xdut.v2an)={hint_a} v(xdut.v3ap)={hint_a} v(xdut.v3an)={hint_a}
+ v(xdut.v2bp)={hint_b} v(xdut.v2bn)={hint_b} v(xdut.v3bp)={hint_b} v(xdut.v3bn)={hint_b}
.nodeset v(xdut.x.xa.f2)={hint_f2a} v(xdut.x.xa.f3)={hint_f3a} v(xdut.x.xb.f2)={hint_f2b} v(xdut.x.xb.f3)={hint_f3b}
.nodeset v(xdut.x.vbna)={hint_vbna} v(xdut.x.vbnb)={hint_vbnb} v(xdut.x.vbnc)={hint_vbnc}
+ v(xdut.x.vcm)={hint_vcm} v(xdut.x.vcas)={hint_vcas}
.nodeset v(xdut.x.xa.xg1h.sa)={hint_src_g1a} v(xdut.x.xa.xg1h.sb)={hint_src_g1a} v(xdut.x.xa.xg1h.ma)={hint_src_g1a}
+ v(xdut.x.xa.xg1h.mb)={hint_src_g1a} v(xdut.x.xa.xg1h.cn)={hint_drn_g1a} v(xdut.x.xa.xg1h.cp)={hint_drn_g1a}
.nodeset v(xdut.x.xa.xg2h.sa)={hint_src_g2a} v(xdut.x.xa.xg2h.sb)={hint_src_g2a} v(xdut.x.xa.xg2h.ma)={hint_src_g2a}
+ v(xdut.x.xa.xg2h.mb)={hint_src_g2a} v(xdut.x.xa.xg2h.cn)={hint_drn_g2a} v(xdut.x.xa.xg2h.cp)={hint_drn_g2a}
.nodeset v(xdut.x.xb.xg1h.sa)={hint_src_g1b} v(xdut.x.xb.xg1h.sb)={hint_src_g1b} v(xdut.x.xb.xg1h.ma)={hint_src_g1b}
+ v(xdut.x.xb.xg1h.mb)={hint_src_g1b} v(xdut.x.xb.xg1h.cn)={hint_drn_g1b} v(xdut.x.xb.xg1h.cp)={hint_drn_g1b}
.nodeset v(xdut.x.xb.xg2h.sa)={hint_src_g2b} v(xdut.x.xb.xg2h.sb)={hint_src_g2b} v(xdut.x.xb.xg2h.ma)={hint_src_g2b}
+ v(xdut.x.xb.xg2h.mb)={hint_src_g2b} v(xdut.x.xb.xg2h.cn)={hint_drn_g2b} v(xdut.x.xb.xg2h.cp)={hint_drn_g2b}
.nodeset v(xdut.x.xa.xi1.xb_xp0)=0 v(xdut.x.xa.xi1.xb_xp1)=0 v(xdut.x.xa.xi1.xb_xp2)=0
+ v(xdut.x.xa.xi1.xb_xp3)=0 v(xdut.x.xa.xi1.xb_xp4)=0 v(xdut.x.xa.xi1.xb_xp5)=0
+ v(xdut.x.xa.xi1.xb_xn0)=0 v(xdut.x.xa.xi1.xb_xn1)=0 v(xdut.x.xa.xi1.xb_xn2)=0
+ v(xdut.x.xa.xi1.xb_xn3)=0 v(xdut.x.xa.xi1.xb_xn4)=0 v(xdut.x.xa.xi1.xb_xn5)=0
.nodeset v(xdut.x.xa.xi2.xb_xp0)=0 v(xdut.x.xa.xi2.xb_xp1)=0 v(xdut.x.xa.xi2.xb_xp2)=0
+ v(xdut.x.xa.xi2.xb_xp3)=0 v(xdut.x.xa.xi2.xb_xp4)=0 v(xdut.x.xa.xi2.xb_xp5)=0
+ v(xdut.x.xa.xi2.xb_xn0)=0 v(xdut.x.xa.xi2.xb_xn1)=0 v(xdut.x.xa.xi2.xb_xn2)=0
+ v(xdut.x.xa.xi2.xb_xn3)=0 v(xdut.x.xa.xi2.xb_xn4)=0 v(xdut.x.xa.xi2.xb_xn5)=0
.nodeset v(xdut.x.xb.xi1.xb_xp0)=0 v(xdut.x.xb.xi1.xb_xp1)=0 v(xdut.x.xb.xi1.xb_xp2)=0
+ v(xdut.x.xb.xi1.xb_xp3)=0 v(xdut.x.xb.xi1.xb_xp4)=0 v(xdut.x.xb.xi1.xb_xp5)=0
+ v(xdut.x.xb.xi1.xb_xn0)=0 v(xdut.x.xb.xi1.xb_xn1)=0 v(xdut.x.xb.xi1.xb_xn2)=0
+ v(xdut.x.xb.xi1.xb_xn3)=0 v(xdut.x.xb.xi1.xb_xn4)=0 v(xdut.x.xb.xi1.xb_xn5)=0
.nodeset v(xdut.x.xb.xi2.xb_xp0)=0 v(xdut.x.xb.xi2.xb_xp1)=0 v(xdut.x.xb.xi2.xb_xp2)=0
+ v(xdut.x.xb.xi2.xb_xp3)=0 v(xdut.x.xb.xi2.xb_xp4)=0 v(xdut.x.xb.xi2.xb_xp5)=0
+ v(xdut.x.xb.xi2.xb_xn0)=0 v(xdut.x.xb.xi2.xb_xn1)=0 v(xdut.x.xb.xi2.xb_xn2)=0
+ v(xdut.x.xb.xi2.xb_xn3)=0 v(xdut.x.xb.xi2.xb_xn4)=0 v(xdut.x.xb.xi2.xb_xn5)=0
