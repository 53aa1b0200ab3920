* integrator: capacitance and conductance of one output node at codes 0 and 63, range H
.include design/bias.spice
.include design/integrator.spice

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias

* every code pin from one select line, range H, 1 kOhm source impedance
vsel sel 0 0
bcode codes 0 v = {vdig} * v(sel)
rd0 codes d0 1k
rd1 codes d1 1k
rd2 codes d2 1k
rd3 codes d3 1k
rd4 codes d4 1k
rd5 codes d5 1k
vrng rngs 0 {vdig}
vrngb rngbs 0 0
rrng rngs rng 1k
rrngb rngbs rngb 1k

* inputs held at vcm, a differential test current into the outputs
einp inp 0 vcm 0 1
einn inn 0 vcm 0 1
iop 0 outp dc 0 ac 0.5
ion 0 outn dc 0 ac -0.5

XDUT inp inn outp outn outp outn vcmfb vcm vcas vbna vbnc rng rngb d0 d1 d2 d3 d4 d5 vdd 0 integrator

.save v(outp) v(outn)

.control
set num_threads=1

* one side's admittance at 200 MHz
foreach code 0 63
  if $code = 63
    alter vsel dc = 1
  end
  ac lin 1 200e6 200e6
  let y = 1 / (v(outp) - v(outn))
  let cff = imag(y) / (2 * pi * 200e6) * 1e15
  let gus = real(y) * 1e6
  echo "node_c_code{$code}_ff = $&cff"
  echo "node_g_code{$code}_us = $&gus"
  destroy
end
.endc
.end
