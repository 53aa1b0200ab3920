.control
* hint levels from a first operating point at range L, code 0, then the deck re-read with them
* The deck's alters are lost in the reset, so a deck sets its sources after this.
option klu itl1=300
op
if v(xdut.vbna) < 0.2
  echo "hints: the first operating point has the bias off (vbna $&v(xdut.vbna) V)"
  quit 1
end
alterparam hint_node = $&v(v2ap)
alterparam hint_f2a = $&v(xdut.xa.f2)
alterparam hint_f3a = $&v(xdut.xa.f3)
alterparam hint_f2b = $&v(xdut.xb.f2)
alterparam hint_f3b = $&v(xdut.xb.f3)
alterparam hint_vbna = $&v(xdut.vbna)
alterparam hint_vbnb = $&v(xdut.vbnb)
alterparam hint_vbnc = $&v(xdut.vbnc)
alterparam hint_vcm = $&v(xdut.vcm)
alterparam hint_vcas = $&v(xdut.vcas)
alterparam hint_src_g1a = $&v(xdut.xa.xg1h.sa)
alterparam hint_drn_g1a = $&v(xdut.xa.xg1h.cn)
alterparam hint_src_g2a = $&v(xdut.xa.xg2h.sa)
alterparam hint_drn_g2a = $&v(xdut.xa.xg2h.cn)
alterparam hint_src_g1b = $&v(xdut.xb.xg1h.sa)
alterparam hint_drn_g1b = $&v(xdut.xb.xg1h.cn)
alterparam hint_src_g2b = $&v(xdut.xb.xg2h.sa)
alterparam hint_drn_g2b = $&v(xdut.xb.xg2h.cn)
reset
destroy all
option klu itl1=300
.endc
