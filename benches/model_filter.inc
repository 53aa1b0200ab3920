* model block: the transistor filter's peak code and centre for the 48, 100 and 287 MHz channels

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
.include benches/model_mixer.inc
XMIXER outp outn mixer_load

.include benches/hints.inc
.include benches/hints_setup.inc

.control
set num_threads=1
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

  * centre between the -0.5 dB points, as the model measures it
  let fstart = $target / 1.25
  let fstop = $target * 1.25
  ac dec 400 $&fstart $&fstop
  let g = db(v(outp) - v(outn))
  meas ac gpk max g
  let gtop = g - gpk + 0.5
  meas ac fa when gtop=0 rise=1
  meas ac fb when gtop=0 fall=LAST
  let f0 = sqrt(fa * fb) / 1e6
  echo "code_{$channel} = $code"
  echo "f0_{$channel}_mhz = $&f0"
  destroy
end
.endc
