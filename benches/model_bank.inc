* model block: the bank's settling, all bits on at 0.1 us and off at 6 us, range L
* An off bit's pull-up holds its switch nodes at vdd, so a bit that turns on conducts only once
* its weak pull-down has brought them down, and most of its capacitance comes late. A bit that
* turns off loses most of its capacitance with the switch, and the rest follows the nodes as the
* junctions charge. The deck reads the node voltages, and the output capacitance by a 20 MHz
* test current in 100 ns windows.

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias
vrh rh 0 {vdd}

* code pins, 1 ns edges through 1 kOhm
vcode codes 0 pwl(0 0 100n 0 101n {vdig} 6u {vdig} 6.001u 0)
rd0 codes d0 1k
rd1 codes d1 1k
rd2 codes d2 1k
rd3 codes d3 1k
rd4 codes d4 1k
rd5 codes d5 1k

* integrator with its outputs driven by a differential test current
XT vcm vcm outp outn outp outn fb vcm vcas vbna vbnc 0 rh d0 d1 d2 d3 d4 d5 vdd 0 integrator
* The resistor sets the outputs' differential level, which the open integrator leaves to its
* offset; at ss_cold the operating point did not converge without it.
rdc outp outn 200k
isp 0 outp sin(0 20u 20e6)
isn 0 outn sin(0 -20u 20e6)

.control
set num_threads=1
option klu
tran 2n 16u
let vd = v(outp) - v(outn)
let vsin = vd * sin(2 * pi * 20e6 * time)
let vcos = vd * cos(2 * pi * 20e6 * time)

* switch nodes: 90% of their swing
foreach bit 0 1 2 3 4 5
  meas tran start find v(xt.xb_xp{$bit}) at=0.1u
  meas tran low find v(xt.xb_xp{$bit}) at=5.99u
  meas tran high find v(xt.xb_xp{$bit}) at=16u
  let mid = start + 0.9 * (low - start)
  meas tran fall when v(xt.xb_xp{$bit})=mid cross=1 from=0.1u
  let tau_on = (fall - 0.101u) / ln(10) * 1e9
  echo "bank_tau_on_ns_{$bit} = $&tau_on"
  let mid = low + 0.9 * (high - low)
  meas tran rise when v(xt.xb_xp{$bit})=mid cross=1 from=6u
  let tau_off = (rise - 6.001u) / ln(10) * 1e9
  echo "bank_tau_off_ns_{$bit} = $&tau_off"
end

* output capacitance in 100 ns windows, 0.2 us after each change and settled
foreach window 0.3u 5.8u 6.2u 15.8u
  let stop = $window + 100n
  meas tran in_phase integ vsin from=$window to=$&stop
  meas tran quadrature integ vcos from=$window to=$&stop
  let vre = 2 * in_phase / 100n
  let vim = 2 * quadrature / 100n
  let cap = 20u * (-vim) / (vre^2 + vim^2) / (2 * pi * 20e6)
  echo "bank_c_{$window} = $&cap"
  set c_$window = "$&cap"
end
let residual = ($c_5.8u - $c_0.3u) / ($c_5.8u - $c_15.8u)
echo "bank_residual_on = $&residual"
let residual = ($c_6.2u - $c_15.8u) / ($c_5.8u - $c_15.8u)
echo "bank_residual_off = $&residual"
.endc
