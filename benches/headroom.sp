* headroom: saturation margins of every unit under the IM3 test's tones, at 48, 100 and 287 MHz
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

.include benches/code_pins.inc

* 100 ohm differential source, two tones 2 MHz apart about the channel, 50 mV each
vsp sp 0 dc 0 ac 0.5 sin(0 25m 99e6)
vsp2 sp2 0 sin(0 25m 101e6)
vsn sn 0 dc 0 ac -0.5 sin(0 -25m 99e6)
vsn2 sn2 0 sin(0 -25m 101e6)
rsp sp2x inp 50
esp sp2x sp sp2 0 1
rsn sn2x inn 50
esn sn2x sn sn2 0 1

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

* device names
* The integrators are the extracted cell, where a folded device is named after its drain, gate and
* source, and the cascodes come out with drain and source swapped, so every margin is taken as
* |vds| - |vdsat|. The input and damping units are gm_cell schematics inside gm_unit.
set nmos = msky130_fd_pr__nfet_01v8
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set plvt = msky130_fd_pr__pfet_01v8_lvt

* worst margin of each group over every channel, volts
let worst_tail = 9
let worst_pair = 9
let worst_cascode = 9
let worst_load = 9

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

  * the tones about this channel
  let flow = $target - 1e6
  let fhigh = $target + 1e6
  alter @vsp[sin] = [ 0 25m $&flow ]
  alter @vsn[sin] = [ 0 -25m $&flow ]
  alter @vsp2[sin] = [ 0 25m $&fhigh ]
  alter @vsn2[sin] = [ 0 -25m $&fhigh ]

  * devices of the units that run in this range
  * Range L leaves the range-H units' tails and loads off, so only range H judges them.
  set sides = l
  set units = ( xg1l xg2l )
  if $range = 1
    set sides = ( l h )
    set units = ( xg1l xg2l xg1h xg2h )
  end
  set tails = ( )
  set pairs = ( )
  set cascodes = ( )
  set loads = ( )
  foreach stage xa xb
    foreach position xi1 xi2
      set at = xdut.x.{$stage}.{$position}
      foreach side $sides
        set tails = ( $tails {$at}.x{$side}_sa_{$side}_gt_vss.$nmos {$at}.x{$side}_sb_{$side}_gt_vss.$nmos )
        set pairs = ( $pairs {$at}.x{$side}_cn_inp_{$side}_sa.$nlvt {$at}.x{$side}_cp_inn_{$side}_sb.$nlvt )
        set cascodes = ( $cascodes {$at}.x{$side}_cn_vcas_outn.$nlvt {$at}.x{$side}_cp_vcas_outp.$nlvt )
        set loads = ( $loads {$at}.xoutn_{$side}_gl_vdd.$plvt {$at}.xoutp_{$side}_gl_vdd.$plvt )
      end
    end
    foreach position $units
      set at = xdut.x.{$stage}.{$position}.x
      set tails = ( $tails {$at}.xm7.$nmos {$at}.xm8.$nmos )
      set pairs = ( $pairs {$at}.xm1.$nlvt {$at}.xm2.$nlvt )
      set cascodes = ( $cascodes {$at}.xm16.$nlvt {$at}.xm17.$nlvt )
      set loads = ( $loads {$at}.xm9.$plvt {$at}.xm10.$plvt )
    end
  end
  save v(outp) v(outn)
  foreach device $tails $pairs $cascodes $loads
    save @m.{$device}[vds] @m.{$device}[vdsat]
  end

  * 0.2 us to settle, then a whole beat period of the two tones, 35 points a period of the upper one
  let tstep = 1 / (35 * fhigh)
  tran $&tstep 0.7u 0.2u $&tstep

  let here_tail = 9
  let here_pair = 9
  let here_cascode = 9
  let here_load = 9
  foreach device $tails
    let here_tail = min(here_tail, vecmin(abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])))
  end
  foreach device $pairs
    let here_pair = min(here_pair, vecmin(abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])))
  end
  foreach device $cascodes
    let here_cascode = min(here_cascode, vecmin(abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])))
  end
  foreach device $loads
    let here_load = min(here_load, vecmin(abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])))
  end
  let here = min(min(here_tail, here_pair), min(here_cascode, here_load))
  let here_mv = 1000 * here
  echo "sat_margin_{$channel}_mv = $&here_mv"
  echo "code_{$channel} = $code"
  let worst_tail = min(worst_tail, here_tail)
  let worst_pair = min(worst_pair, here_pair)
  let worst_cascode = min(worst_cascode, here_cascode)
  let worst_load = min(worst_load, here_load)
  destroy
end

let tail_mv = 1000 * worst_tail
let pair_mv = 1000 * worst_pair
let cascode_mv = 1000 * worst_cascode
let load_mv = 1000 * worst_load
let sat_mv = min(min(tail_mv, pair_mv), min(cascode_mv, load_mv))
echo "tail_margin_mv = $&tail_mv"
echo "pair_margin_mv = $&pair_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "load_margin_mv = $&load_mv"
echo "sat_margin_mv = $&sat_mv"
.endc
.end
