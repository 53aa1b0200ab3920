* wake: enable high to the 100 MHz tone within 0.5 dB of its settled level
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

.include benches/code_pins.inc

* 100 ohm differential source, a 100 MHz tone of 50 mV
vsp sp 0 dc 0 ac 0.5 sin(0 25m 100e6)
vsn sn 0 dc 0 ac -0.5 sin(0 -25m 100e6)
rsp sp inp 50
rsn sn inn 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.save v(outp) v(outn) i(vdd)

.control
set num_threads=1
option klu
let level = @venable[dc]

* the 100 MHz channel's code, with enable high
set range = 0
set target = 100e6
.endc
.include benches/search.inc
.control

* settled level and supply current, from a run with enable high throughout
* The tone's level is taken from a transient at the same step rather than from the small-signal
* gain, because at 50 mV the filter already compresses by about 1 dB.
let omega = 6.283185307e8
tran 500p 0.6u 0 500p
meas tran idd_settled avg i(vdd) from=0.4u to=0.6u
set idd_settled = "$&idd_settled"
let vout = v(outp) - v(outn)
linearize vout
let window = (time ge 0.5u) * (time lt 0.55u)
let in_phase = mean(vout * cos(omega * time) * window)
let quadrature = mean(vout * sin(omega * time) * window)
let settled = 2 * sqrt(in_phase^2 + quadrature^2) / mean(window)
set settled = "$&settled"
destroy all

* enable rises at 0.1 us, then 4 us of the tone
* A 500 ps step is 20 points a period of the tone; the settled run uses the same step.
alter venable dc = 0
alter @venable[pwl] = [ 0 0 100e-9 0 101e-9 $&level 1 $&level ]
tran 500p 4.1u 0 500p

* supply current after the toggle against the settled run's
meas tran idd_end avg i(vdd) from=3.8u to=4.1u
let toggle = idd_end / $idd_settled
echo "toggle_ratio = $&toggle"

* tone level in 50 ns windows, five periods, every 250 ns after enable rises
let vout = v(outp) - v(outn)
linearize vout
let deviation = vector(15)
let index = 0
repeat 15
  let begin = 100e-9 + 250e-9 * (index + 1)
  let window = (time ge begin) * (time lt begin + 50e-9)
  let in_phase = mean(vout * cos(omega * time) * window)
  let quadrature = mean(vout * sin(omega * time) * window)
  let deviation[index] = db(2 * sqrt(in_phase^2 + quadrature^2) / mean(window) / $settled)
  let index = index + 1
end
let at1 = deviation[3]
let at2 = deviation[7]
let last = deviation[14]
echo "wake_1us_db = $&at1"
echo "wake_2us_db = $&at2"
echo "wake_last_db = $&last"

* wake-up: the first window from which every later one is within 0.5 dB of the settled level
* A filter still outside 0.5 dB at the last window is given 1000 us, which fails the row.
let wake = 1000
let index = 14
repeat 15
  if abs(deviation[index]) gt 0.5
    break
  end
  let wake = 0.25 * (index + 1)
  let index = index - 1
end
echo "wake_up_us = $&wake"
echo "code_100 = $code"
.endc
.end
