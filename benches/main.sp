* main: whole filter from a supply ramp, 100 MHz channel against a tone near 300 MHz
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* code and range pins, 1 kOhm source impedance
* As in code_pins.inc, but the pins follow the supply ramp.
* One source per bit: source stepping scales every source, and a single code source
* walked the bank through the lower codes on the way, which failed at code 63.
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

* 100 ohm differential source
* The blocker sits at 295 MHz, not 300, because the filter's own third harmonic of the channel lands
* at 300 MHz in a fixed phase with it. Over the 200 ns window both tones and the harmonic are whole
* periods (20, 59 and 60), so the correlation keeps them apart.
vsp sp 0 dc 0 ac 0.5 sin(0 25m 100e6)
vsp3 sp3 0 sin(0 25m 295e6)
vsn sn 0 dc 0 ac -0.5 sin(0 -25m 100e6)
vsn3 sn3 0 sin(0 -25m 295e6)
rsp sp3x inp 50
esp sp3x sp sp3 0 1
rsn sn3x inn 50
esn sn3x sn sn3 0 1

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.save v(outp) v(outn)

.control
set num_threads=1
* With KLU the operating point converges in gmin or source stepping at every corner, where the
* default solver often fell back to the slow transient operating point. KLU also makes the
* transient up to 40% faster, with the same figures.
option klu
set range = 0
set target = 100e6

* the code comes from a small-signal search at the settled supply, held flat
* Where ngspice's operating point does not converge it falls back to a transient one that starts
* from the PWL's first value, so the PWL must not start at 0 V during the search.
let tmp = @vdd[dc]
set supply = "$&tmp"
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
.endc
.include benches/search.inc
.control
alter @vdd[pwl] = [ 0 0 20e-9 $supply ]


  * 20 ns ramp, then 1 us for the bias, bank and CMFB to settle; 200 ns measured
  tran 100p 1.22u 1.02u 100p uic
  let vout = v(outp) - v(outn)
  linearize vout
  wrdata tones.txt vout
  echo "code_100 = $code"
.endc
.end
