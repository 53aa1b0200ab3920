* hint levels from a first operating point at range L, code 0, then the deck re-read with them
* Range H converges on the same levels. The deck's alters are lost in the reset, so a deck sets
* its sources after this.
.control
option klu
op
if v(xdut.x.vbna) < 0.2
  echo "hints: the first operating point has the bias off (vbna $&v(xdut.x.vbna) V)"
  quit 1
end
alterparam hint_range = 0
alterparam hint_a = $&v(xdut.v2ap)
alterparam hint_b = $&v(xdut.v2bp)
alterparam hint_f2a = $&v(xdut.x.xa.f2)
alterparam hint_f3a = $&v(xdut.x.xa.f3)
alterparam hint_f2b = $&v(xdut.x.xb.f2)
alterparam hint_f3b = $&v(xdut.x.xb.f3)
alterparam hint_vbna = $&v(xdut.x.vbna)
alterparam hint_vbnb = $&v(xdut.x.vbnb)
alterparam hint_vbnc = $&v(xdut.x.vbnc)
alterparam hint_vcm = $&v(xdut.x.vcm)
alterparam hint_vcas = $&v(xdut.x.vcas)
alterparam hint_src_g1a = $&v(xdut.x.xa.xg1h.sa)
alterparam hint_drn_g1a = $&v(xdut.x.xa.xg1h.cn)
alterparam hint_src_g2a = $&v(xdut.x.xa.xg2h.sa)
alterparam hint_drn_g2a = $&v(xdut.x.xa.xg2h.cn)
alterparam hint_src_g1b = $&v(xdut.x.xb.xg1h.sa)
alterparam hint_drn_g1b = $&v(xdut.x.xb.xg1h.cn)
alterparam hint_src_g2b = $&v(xdut.x.xb.xg2h.sa)
alterparam hint_drn_g2b = $&v(xdut.x.xb.xg2h.cn)
reset
destroy all
option klu
.endc
