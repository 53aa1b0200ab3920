* startup: supply ramps of 10 ns and 20 us at codes 0 and 63, supply current over its settled value
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply and ramp
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})

* code and range pins, 1 kOhm source impedance, following the supply ramp
* One source per bit, as in main: with one code source decoded bit by bit, source stepping walked the
* bank through the lower codes at code 63, failed at ff_cold and fell back to ngspice's transient
* operating point.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * v(vdd) / {vdd} * v(b0)
bd1 d1s 0 v = {vdig} * v(vdd) / {vdd} * v(b1)
bd2 d2s 0 v = {vdig} * v(vdd) / {vdd} * v(b2)
bd3 d3s 0 v = {vdig} * v(vdd) / {vdd} * v(b3)
bd4 d4s 0 v = {vdig} * v(vdd) / {vdd} * v(b4)
bd5 d5s 0 v = {vdig} * v(vdd) / {vdd} * v(b5)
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
  foreach bit 0 1 2 3 4 5
    let tmp = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alter vb$bit dc = $&tmp
  end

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
    * A start from 0 V is what this bench measures, so the ramps run with uic.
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
