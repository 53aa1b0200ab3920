* cmfb: loop gain of the common-mode loops of biquad A by injection at the sense input
.include design/nonet.spice

* supply and pins
vdd vdd 0 {vdd}
vcode code 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1s 0 v = {vdig} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2s 0 v = {vdig} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3s 0 v = {vdig} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4s 0 v = {vdig} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5s 0 v = {vdig} * floor((v(code) + 0.25) / 32)
brange rngs 0 v = {vdig} * v(rangesel)
brangeb rngbs 0 v = {vdig} * (1 - v(rangesel))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange rngs rng 1k
rrangeb rngbs rngb 1k

* bias
XBIAS vbna vbnb vbnc vcm vcas vdd 0 bias

* node 2: the units of integrator 1, the input and damping units, the cap bank, and the gates it drives
XI1L v3n v3p n2p n2n f2 vbna vcas vdd 0 vdd 0 gm_unit k=1
XI1H v3n v3p n2p n2n f2 vbna vcas rng rngb vdd 0 gm_unit k=0.9
XG1L vcm vcm n2p n2n f2 vbna vcas vdd 0 vdd 0 gm_unit k=0.4
XG1H vcm vcm n2p n2n f2 vbna vcas rng rngb vdd 0 gm_unit k=0.36
XG2L n2n n2p n2p n2n f2 vbna vcas vdd 0 vdd 0 gm_unit k=0.1
XG2H n2n n2p n2p n2n f2 vbna vcas rng rngb vdd 0 gm_unit k=0.09
XB2 n2p n2n d0 d1 d2 d3 d4 d5 vdd 0 cap_bank
XC2 s2p s2n vcm f2 vbnc vdd 0 cmfb
vi2p s2p n2p dc 0 ac 1
vi2n s2n n2n dc 0 ac 1
CW2P n2p 0 70f
CW2N n2n 0 70f
XN2L n2p n2n v3p v3n f3 vbna vcas vdd 0 vdd 0 gm_unit k=1
XN2H n2p n2n v3p v3n f3 vbna vcas rng rngb vdd 0 gm_unit k=0.9
XN2B n2p n2n o2p o2n fo vbnb vcas vdd 0 vdd 0 gm_unit k=0.22
XN2C n2p n2n o2p o2n fo vbnb vcas rng rngb vdd 0 gm_unit k=0.198

* node 3: the units of integrator 2 drive it, integrator 1 loads it
XB3 v3p v3n d0 d1 d2 d3 d4 d5 vdd 0 cap_bank
XC3 s3p s3n vcm f3 vbnc vdd 0 cmfb
vi3p s3p v3p dc 0 ac 0
vi3n s3n v3n dc 0 ac 0
CW3P v3p 0 70f
CW3N v3n 0 70f

* the next biquad's node, held at a copy of vcm
bhold hold 0 v = v(vcm)
vo2p o2p hold 0
vo2n o2n hold 0
vfo fo 0 1.0

.control
set num_threads=1
set pm = 180
foreach node 2 3
  if $node = 2
    alter vi2p ac = 1
    alter vi2n ac = 1
    alter vi3p ac = 0
    alter vi3n ac = 0
  else
    alter vi2p ac = 0
    alter vi2n ac = 0
    alter vi3p ac = 1
    alter vi3n ac = 1
  end
  foreach sel 0 1
    alter vrangesel dc = $sel
    foreach code 0 63
      alter vcode dc = $code
      ac dec 50 1e4 2e9
      if $node = 2
        let loop = -(v(n2p) + v(n2n)) / (v(s2p) + v(s2n))
      else
        let loop = -(v(v3p) + v(v3n)) / (v(s3p) + v(s3n))
      end
      let mag = db(loop)
      let phase = 180 / pi * cph(loop)
      meas ac fc when mag=0 fall=1
      meas ac pc find phase at=fc
      let margin = 180 + pc
      echo "node $node range $sel code $code: crossover $&fc phase margin $&margin"
      if margin < $pm
        set pm = "$&margin"
      end
      destroy
    end
  end
end
echo "pm_deg = $pm"
.endc
.end
