* stab: differential and common-mode kicks at every code of both ranges
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 dc {vdd} pulse({vdd} {vdd+0.05} 2n 100p 100p 1n 1)

* code and range pins, 1 kOhm source impedance
vcode code 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1s 0 v = {vdig} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2s 0 v = {vdig} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3s 0 v = {vdig} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4s 0 v = {vdig} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5s 0 v = {vdig} * floor((v(code) + 0.25) / 32)
brange ranges 0 v = {vdig} * v(rangesel)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange ranges range 1k

* 100 ohm differential source
vsp sp 0 dc 0 pulse(0 0.1 2n 100p 100p 1n 1)
vsn sn 0 dc 0 pulse(0 -0.1 2n 100p 100p 1n 1)
rsp sp inp 50
rsn sn inn 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.save v(outp) v(outn) v(xdut.v2ap) v(xdut.v2an) v(xdut.v2bp) v(xdut.v2bn)

.control
set num_threads=1
set ringing = 0

foreach sel 0 1
  alter vrangesel dc = $sel

  * centre frequency at the two end codes; 1/f0 is close to linear in the code
  alter vsp ac = 0.5
  alter vsn ac = -0.5
  foreach code 0 63
    alter vcode dc = $code
    ac dec 20 10e6 2e9
    let g = db(v(outp) - v(outn))
    meas ac gmax max g
    let gtop = g - gmax + 0.5
    meas ac fa when gtop=0 rise=1
    meas ac fb when gtop=0 fall=LAST
    let tmp = sqrt(fa * fb)
    set f$code = "$&tmp"
    destroy
  end

  * a kick at 2 ns, then the envelope 20 periods later
  let code = 0
  while code < 64
    alter vcode dc = $&code
    let period = 1 / $f0 + code / 63 * (1 / $f63 - 1 / $f0)
    let tstep = period / 16
    let tstop = 2n + 24 * period
    let w1a = 2n + 2 * period
    let w1b = 2n + 4 * period
    let w2a = 2n + 22 * period
    tran $&tstep $&tstop 0 $&tstep
    let vd = v(outp) - v(outn)
    let vca = v(xdut.v2ap) + v(xdut.v2an)
    let vcb = v(xdut.v2bp) + v(xdut.v2bn)
    meas tran d1 pp vd from=$&w1a to=$&w1b
    meas tran d2 pp vd from=$&w2a to=$&tstop
    meas tran a1 pp vca from=$&w1a to=$&w1b
    meas tran a2 pp vca from=$&w2a to=$&tstop
    meas tran b1 pp vcb from=$&w1a to=$&w1b
    meas tran b2 pp vcb from=$&w2a to=$&tstop
    * slow common-mode settling after the supply kick is not ringing, so the node sums need 5 mV as well
    let ring = (d2 gt 0.5 * d1) + (a2 gt 0.5 * a1) * (a2 gt 5m) + (b2 gt 0.5 * b1) * (b2 gt 5m)
    if ring > 0
      let tmp = $ringing + 1
      set ringing = "$&tmp"
      echo "ringing at range $sel code $&code"
    end
    destroy
    let code = code + 1
  end
end
echo "ringing_codes = $ringing"
.endc
.end
