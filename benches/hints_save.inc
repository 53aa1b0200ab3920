* nodes that the hint levels are read from, for a deck that saves only some nodes
.save v(xdut.v2ap) v(xdut.v2an) v(xdut.v3ap) v(xdut.v3an)
+ v(xdut.v2bp) v(xdut.v2bn) v(xdut.v3bp) v(xdut.v3bn)
+ v(xdut.x.xa.f2) v(xdut.x.xa.f3) v(xdut.x.xb.f2) v(xdut.x.xb.f3)
+ v(xdut.x.vbna) v(xdut.x.vbnb) v(xdut.x.vbnc) v(xdut.x.vcm) v(xdut.x.vcas)
+ v(xdut.x.xa.xg1h.sa) v(xdut.x.xa.xg1h.cn) v(xdut.x.xa.xg2h.sa) v(xdut.x.xa.xg2h.cn)
+ v(xdut.x.xb.xg1h.sa) v(xdut.x.xb.xg1h.cn) v(xdut.x.xb.xg2h.sa) v(xdut.x.xb.xg2h.cn)
