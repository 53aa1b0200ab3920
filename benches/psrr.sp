* psrr: differential supply rejection at the 100 MHz channel (and range H at 250 MHz)
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply, ripple switched on after the search
vdd vdd 0 dc {vdd} ac 0

.include benches/code_pins.inc

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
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
option klu

foreach channel 100 250
  if $channel > 120
    set range = 1
  else
    set range = 0
  end
  let tmp = $channel * 1e6
  set target = "$&tmp"
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  alter vdd acmag = 0

.endc
.include benches/search.inc
.control

  * signal gain at the channel
  ac lin 1 $target $target
  let gsig = mag(v(outp) - v(outn))
  set gsig = "$&gsig"
  destroy

  * ripple gain, signal off
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vdd acmag = 1
  ac lin 1 $target $target
  let gdd = mag(v(outp) - v(outn))
  let gcm = mag(v(outp) + v(outn)) / 2
  set gdd = "$&gdd"
  set gcm = "$&gcm"
  destroy

  if $gdd = 0
    echo "psrr: no ripple reached the output at $channel MHz"
    quit 1
  end
  let rej = db($gsig / $gdd)
  let cm = db($gsig / $gcm)
  if $channel = 100
    echo "psrr_diff_db = $&rej"
    echo "psrr_cm_db = $&cm"
  else
    echo "psrr_diff_{$channel}_db = $&rej"
    echo "psrr_cm_{$channel}_db = $&cm"
  end
  echo "psrr_code_{$channel} = $code"
end
.endc
.end
