* bank-terminal hints for the benches that instantiate nonet_open itself
* The same levels as in hints.inc, on the open view's paths; ngspice takes no parameter in a node
* path, so the lines are repeated here.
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
