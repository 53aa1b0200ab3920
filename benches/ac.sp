* ac: gain, bandwidth and third-harmonic rejection at 48, 100 and 287 MHz
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

.include benches/code_pins.inc

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.include benches/hints.inc
.include benches/hints_setup.inc

.control
set num_threads=1
* With KLU the operating point converges in gmin or source stepping at every corner, where the
* default solver often fell back to the slow transient operating point.
option klu

foreach channel 48 100 287
  if $channel > 120
    set range = 1
  else
    set range = 0
  end
  let tmp = $channel * 1e6
  set target = "$&tmp"

.endc
.include benches/search.inc
.control

  * figures at the chosen code
  let fstart = $target / 2
  let fstop = $target * 4
  ac dec 400 $&fstart $&fstop
  let g = db(v(outp) - v(outn))
  meas ac gpk max g
  let gtop = g - gpk + 0.01
  meas ac fa when gtop=0 rise=1
  meas ac fb when gtop=0 fall=LAST
  let g3db = g - gpk + 3
  meas ac fl when g3db=0 rise=1
  meas ac fh when g3db=0 fall=LAST
  let f3 = 3 * $target
  meas ac gch find g at=$target
  meas ac gh3 find g at=$&f3
  let bw = 100 * (fh - fl) / sqrt(fa * fb)
  let rej = gch - gh3
  echo "gain_{$channel}_db = $&gpk"
  echo "bw_{$channel}_pct = $&bw"
  echo "rej3_{$channel}_db = $&rej"
  echo "code_{$channel} = $code"
  if $channel = 100
    meas ac glow find g at=84e6
    meas ac ghigh find g at=116e6
    let adj = gch - max(glow, ghigh)
    echo "adj16_100_db = $&adj"
  end
  destroy
end
.endc
.end
