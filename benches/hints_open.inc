* operating-point hints of the benches that instantiate nonet_open itself, with the nodes they
* are read from
* The same hints as in hints.inc on the open view's paths; ngspice takes no parameter in a node
* path, so the lines are repeated.
* Without them every operating point of the filter falls back to gmin stepping, over 1000
* iterations each. The levels come from a first operating point at range L, where the idle
* range-H units are held only by leakage; range H converges directly with the same levels.
.param hint_node=1.18 hint_f2a=1.08 hint_f3a=1.08 hint_f2b=1.07 hint_f3b=1.07
+ hint_vbna=0.72 hint_vbnb=0.73 hint_vbnc=0.77 hint_vcm=1.18 hint_vcas=1.44
+ hint_src_g1a=0.9 hint_drn_g1a=1.16 hint_src_g2a=0.84 hint_drn_g2a=1.11
+ hint_src_g1b=0.86 hint_drn_g1b=1.14 hint_src_g2b=0.83 hint_drn_g2b=1.11
.nodeset v(v2ap)={hint_node} v(v2an)={hint_node} v(v3ap)={hint_node} v(v3an)={hint_node}
+ v(v2bp)={hint_node} v(v2bn)={hint_node} v(v3bp)={hint_node} v(v3bn)={hint_node}
.nodeset v(xdut.xa.f2)={hint_f2a} v(xdut.xa.f3)={hint_f3a} v(xdut.xb.f2)={hint_f2b} v(xdut.xb.f3)={hint_f3b}
.nodeset v(xdut.vbna)={hint_vbna} v(xdut.vbnb)={hint_vbnb} v(xdut.vbnc)={hint_vbnc}
+ v(xdut.vcm)={hint_vcm} v(xdut.vcas)={hint_vcas}
.nodeset v(xdut.xa.xg1h.sa)={hint_src_g1a} v(xdut.xa.xg1h.sb)={hint_src_g1a} v(xdut.xa.xg1h.ma)={hint_src_g1a}
+ v(xdut.xa.xg1h.mb)={hint_src_g1a} v(xdut.xa.xg1h.cn)={hint_drn_g1a} v(xdut.xa.xg1h.cp)={hint_drn_g1a}
.nodeset v(xdut.xa.xg2h.sa)={hint_src_g2a} v(xdut.xa.xg2h.sb)={hint_src_g2a} v(xdut.xa.xg2h.ma)={hint_src_g2a}
+ v(xdut.xa.xg2h.mb)={hint_src_g2a} v(xdut.xa.xg2h.cn)={hint_drn_g2a} v(xdut.xa.xg2h.cp)={hint_drn_g2a}
.nodeset v(xdut.xb.xg1h.sa)={hint_src_g1b} v(xdut.xb.xg1h.sb)={hint_src_g1b} v(xdut.xb.xg1h.ma)={hint_src_g1b}
+ v(xdut.xb.xg1h.mb)={hint_src_g1b} v(xdut.xb.xg1h.cn)={hint_drn_g1b} v(xdut.xb.xg1h.cp)={hint_drn_g1b}
.nodeset v(xdut.xb.xg2h.sa)={hint_src_g2b} v(xdut.xb.xg2h.sb)={hint_src_g2b} v(xdut.xb.xg2h.ma)={hint_src_g2b}
+ v(xdut.xb.xg2h.mb)={hint_src_g2b} v(xdut.xb.xg2h.cn)={hint_drn_g2b} v(xdut.xb.xg2h.cp)={hint_drn_g2b}
.nodeset v(xdut.xa.xi1.xb_xp0)=0 v(xdut.xa.xi1.xb_xp1)=0 v(xdut.xa.xi1.xb_xp2)=0
+ v(xdut.xa.xi1.xb_xp3)=0 v(xdut.xa.xi1.xb_xp4)=0 v(xdut.xa.xi1.xb_xp5)=0
+ v(xdut.xa.xi1.xb_xn0)=0 v(xdut.xa.xi1.xb_xn1)=0 v(xdut.xa.xi1.xb_xn2)=0
+ v(xdut.xa.xi1.xb_xn3)=0 v(xdut.xa.xi1.xb_xn4)=0 v(xdut.xa.xi1.xb_xn5)=0
.nodeset v(xdut.xa.xi2.xb_xp0)=0 v(xdut.xa.xi2.xb_xp1)=0 v(xdut.xa.xi2.xb_xp2)=0
+ v(xdut.xa.xi2.xb_xp3)=0 v(xdut.xa.xi2.xb_xp4)=0 v(xdut.xa.xi2.xb_xp5)=0
+ v(xdut.xa.xi2.xb_xn0)=0 v(xdut.xa.xi2.xb_xn1)=0 v(xdut.xa.xi2.xb_xn2)=0
+ v(xdut.xa.xi2.xb_xn3)=0 v(xdut.xa.xi2.xb_xn4)=0 v(xdut.xa.xi2.xb_xn5)=0
.nodeset v(xdut.xb.xi1.xb_xp0)=0 v(xdut.xb.xi1.xb_xp1)=0 v(xdut.xb.xi1.xb_xp2)=0
+ v(xdut.xb.xi1.xb_xp3)=0 v(xdut.xb.xi1.xb_xp4)=0 v(xdut.xb.xi1.xb_xp5)=0
+ v(xdut.xb.xi1.xb_xn0)=0 v(xdut.xb.xi1.xb_xn1)=0 v(xdut.xb.xi1.xb_xn2)=0
+ v(xdut.xb.xi1.xb_xn3)=0 v(xdut.xb.xi1.xb_xn4)=0 v(xdut.xb.xi1.xb_xn5)=0
.nodeset v(xdut.xb.xi2.xb_xp0)=0 v(xdut.xb.xi2.xb_xp1)=0 v(xdut.xb.xi2.xb_xp2)=0
+ v(xdut.xb.xi2.xb_xp3)=0 v(xdut.xb.xi2.xb_xp4)=0 v(xdut.xb.xi2.xb_xp5)=0
+ v(xdut.xb.xi2.xb_xn0)=0 v(xdut.xb.xi2.xb_xn1)=0 v(xdut.xb.xi2.xb_xn2)=0
+ v(xdut.xb.xi2.xb_xn3)=0 v(xdut.xb.xi2.xb_xn4)=0 v(xdut.xb.xi2.xb_xn5)=0
.save v(xdut.xa.f2) v(xdut.xa.f3) v(xdut.xb.f2) v(xdut.xb.f3)
.save v(xdut.vbna) v(xdut.vbnb) v(xdut.vbnc) v(xdut.vcm) v(xdut.vcas)
.save v(xdut.xa.xg1h.sa) v(xdut.xa.xg1h.cn) v(xdut.xa.xg2h.sa) v(xdut.xa.xg2h.cn)
.save v(xdut.xb.xg1h.sa) v(xdut.xb.xg1h.cn) v(xdut.xb.xg2h.sa) v(xdut.xb.xg2h.cn)
