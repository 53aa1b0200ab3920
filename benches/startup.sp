* startup: supply ramps of 10 ns and 20 us at codes 0 and 63, supply current over its settled value
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply and ramp
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})

* code and range pins, 1 kOhm source impedance
vcode code 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * v(vdd) / {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1s 0 v = {vdig} * v(vdd) / {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2s 0 v = {vdig} * v(vdd) / {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3s 0 v = {vdig} * v(vdd) / {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4s 0 v = {vdig} * v(vdd) / {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5s 0 v = {vdig} * v(vdd) / {vdd} * floor((v(code) + 0.25) / 32)
brange ranges 0 v = {vdig} * v(vdd) / {vdd} * v(rangesel)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange ranges range 1k
benable enables 0 v = {vdig} * v(vdd) / {vdd}
renable enables enable 1k

* quiet 100 ohm source
rsp inp 0 50
rsn inn 0 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.save i(vdd)

.control
set num_threads=1
set worst = 1
let tmp = @vdd[dc]
set supply = "$&tmp"
foreach code 0 63
  alter vcode dc = $code

  * reference current with the supply held flat
  * Where ngspice's operating point does not converge it falls back to a transient one that starts
  * from the PWL's first value, so the PWL must not start at 0 V here.
  alter @vdd[pwl] = [ 0 $supply 1 $supply ]
  op
  let tmp = -i(vdd)
  set started = "$&tmp"
  destroy

  * fast ramp, then slow ramp
  foreach ramp 10e-9 20e-6
    alter @vdd[pwl] = [ 0 0 $ramp $supply ]
    let tend = $ramp + 2e-6
    let tstep = $ramp / 200
    * The slow ramp's step is capped at its own tstep (100 ns, 9 mV of supply) rather than at
    * 10 ns, which cost 2000 points on a ramp whose truncation error already follows the bias
    * starting.
    let tmax = 10n
    if tstep > tmax
      let tmax = tstep
    end
    tran $&tstep $&tend 0 $&tmax uic
    let tfrom = $ramp + 1.5e-6
    meas tran iend avg i(vdd) from=$&tfrom to=$&tend
    let ratio = -iend / $started
    echo "code $code ramp $ramp ratio $&ratio"
    if abs(ratio - 1) > abs($worst - 1)
      set worst = "$&ratio"
    end
    destroy
  end
end
echo "start_ratio = $worst"
.endc
.end
