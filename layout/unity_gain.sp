* integrator: unity-gain frequency of one drawn integrator, range L, at codes 0 and 63
.include design/bias.spice
.include design/integrator.spice

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias

* every code pin from one select line, range L, 1 kOhm source impedance
vsel sel 0 0
bcode codes 0 v = {vdig} * v(sel)
rd0 codes d0 1k
rd1 codes d1 1k
rd2 codes d2 1k
rd3 codes d3 1k
rd4 codes d4 1k
rd5 codes d5 1k
vrng rngs 0 0
vrngb rngbs 0 {vdig}
rrng rngs rng 1k
rrngb rngbs rngb 1k

* differential drive around vcm
vt t 0 dc 0 ac 1
binp inp 0 v = v(vcm) + 0.5 * v(t)
binn inn 0 v = v(vcm) - 0.5 * v(t)

* the CMFB senses the integrator's own outputs
XDUT inp inn outp outn outp outn vcmfb vcm vcas vbna vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd 0 integrator

.save v(outp) v(outn)

.control
set num_threads=1
alter vsel dc = 0
ac dec 40 1e6 4e9
let gain = db(v(outp) - v(outn))
meas ac fu0 when gain=0
set code0 = "$&fu0"
destroy all
alter vsel dc = 1
ac dec 40 1e6 4e9
let gain = db(v(outp) - v(outn))
meas ac fu63 when gain=0
let low = fu63 / 1e6
let high = $code0 / 1e6
let ratio = $code0 / fu63
echo "fu_code63_mhz = $&low"
echo "fu_code0_mhz = $&high"
echo "tuning_ratio = $&ratio"
.endc
.end
