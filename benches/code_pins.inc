* code, range and enable pins of the searching benches, 1 kOhm source impedance
* One source per bit: source stepping scales every source, and a single code source
* walked the bank through the lower codes on the way, which failed at code 63.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * v(b0)
bd1 d1s 0 v = {vdig} * v(b1)
bd2 d2s 0 v = {vdig} * v(b2)
bd3 d3s 0 v = {vdig} * v(b3)
bd4 d4s 0 v = {vdig} * v(b4)
bd5 d5s 0 v = {vdig} * v(b5)
brange ranges 0 v = {vdig} * v(rangesel)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange ranges range 1k
venable enables 0 dc {vdig} pwl(0 {vdig} 1 {vdig})
renable enables enable 1k
