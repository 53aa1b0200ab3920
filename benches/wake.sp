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

* settled level and supply current, from the small-signal gain at the channel
ac lin 1 100e6 100e6
let settled = mag(v(outp) - v(outn)) * 0.05
set settled = "$&settled"
destroy all
op
let idd_on = -i(vdd)
set idd_on = "$&idd_on"
destroy all

* enable rises at 0.1 us, then 6 us of the tone
* A 500 ps step is 20 points a period of the tone, within 0.1 dB of the small-signal gain.
alter venable dc = 0
alter @venable[pwl] = [ 0 0 100e-9 0 101e-9 $&level 1 $&level ]
tran 500p 6.1u 0 500p
* supply current after the toggle against the operating point's with enable high
meas tran idd_end avg i(vdd) from=5.8u to=6.1u
let toggle = -idd_end / $idd_on
echo "toggle_ratio = $&toggle"
let vout = v(outp) - v(outn)
linearize vout

* tone amplitude in each 50 ns window, five periods, against the settled level
let omega = 6.283185307e8
let count = 24
let deviation = vector(count)
let index = 0
repeat 24
  let begin = 100e-9 + 250e-9 * (index + 1)
  let window = (time ge begin) * (time lt begin + 50e-9)
  let in_phase = mean(vout * cos(omega * time) * window)
  let quadrature = mean(vout * sin(omega * time) * window)
  let amplitude = 2 * sqrt(in_phase^2 + quadrature^2) / mean(window)
  let deviation[index] = db(amplitude / $settled)
  let index = index + 1
end
let at1 = deviation[3]
let at2 = deviation[7]
let at4 = deviation[15]
let last = deviation[count - 1]
echo "wake_1us_db = $&at1"
echo "wake_2us_db = $&at2"
echo "wake_4us_db = $&at4"
echo "wake_last_db = $&last"

* wake-up: the first window from which every later one is within 0.5 dB
* A filter still outside 0.5 dB at the end of the run is given 1000 us, which fails the row.
let wake = 1000
let index = count - 1
repeat 24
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
