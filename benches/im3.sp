* im3: two tones at 99 and 101 MHz, 50 mV each, 200 mVpp differential in total
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

.include benches/code_pins.inc

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5 sin(0 25m 99e6) 
vsp2 sp2 0 sin(0 25m 101e6)
vsn sn 0 dc 0 ac -0.5 sin(0 -25m 99e6)
vsn2 sn2 0 sin(0 -25m 101e6)
rsp sp2x inp 50
esp sp2x sp sp2 0 1
rsn sn2x inn 50
esn sn2x sn sn2 0 1

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.include benches/hints.inc
.include benches/hints_setup.inc

.control
set num_threads=1
* With KLU the operating point converges in gmin or source stepping at every corner, where the
* default solver often fell back to the slow transient operating point. KLU also makes the
* transient up to 40% faster, with the same figures.
option klu
set range = 0
set target = 100e6

.endc
.include benches/search.inc
.control

  * saturation margins of every integrator's range-L unit, with the tones on
  * The names are the extracted integrator's, where a folded device is named after its drain, gate
  * and source. The cascodes come out with drain and source swapped, so each margin is taken as
  * |vds| - |vdsat|.
  set tails = ( xl_sa_l_gt_vss xl_sb_l_gt_vss )
  set pairs = ( xl_cn_inp_l_sa xl_cp_inn_l_sb )
  set cascodes = ( xl_cn_vcas_outn xl_cp_vcas_outp )
  set loads = ( xoutn_l_gl_vdd xoutp_l_gl_vdd )
  foreach stage xa xb
    foreach position xi1 xi2
      set unit = xdut.x.{$stage}.{$position}
      foreach device $tails
        save @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      end
      foreach device $pairs $cascodes
        save @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      end
      foreach device $loads
        save @m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      end
    end
  end
  save v(outp) v(outn) v(xdut.v2ap) v(xdut.v2an) v(xdut.v3ap) v(xdut.v3an) v(xdut.v2bp) v(xdut.v2bn) v(xdut.v3bp) v(xdut.v3bn)

  * 1 us window after 0.2 us of settling
  * A 200 ps step is 50 points a period. Against 100 ps it moved im3 by 0.03 dB and the margins by
  * 0.2 mV at tt, in half the time.
  tran 200p 1.2u 0.2u 200p
  let vout = v(outp) - v(outn)

  * smallest margin over the window, by device group: tail, pair, cascode, load
  let worst = vector(4) * 0 + 9
  foreach stage xa xb
    foreach position xi1 xi2
      set unit = xdut.x.{$stage}.{$position}
      foreach device $tails
        let margin = abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
        let worst[0] = min(worst[0], vecmin(margin))
      end
      foreach device $pairs
        let margin = abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        let worst[1] = min(worst[1], vecmin(margin))
      end
      foreach device $cascodes
        let margin = abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$unit}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        let worst[2] = min(worst[2], vecmin(margin))
      end
      foreach device $loads
        let margin = abs(@m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$unit}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        let worst[3] = min(worst[3], vecmin(margin))
      end
    end
  end
  let tail_mv = 1000 * worst[0]
  let pair_mv = 1000 * worst[1]
  let cascode_mv = 1000 * worst[2]
  let load_mv = 1000 * worst[3]
  let sat_mv = min(min(tail_mv, pair_mv), min(cascode_mv, load_mv))
  echo "tail_margin_mv = $&tail_mv"
  echo "pair_margin_mv = $&pair_mv"
  echo "cascode_margin_mv = $&cascode_mv"
  echo "load_margin_mv = $&load_mv"
  echo "sat_margin_mv = $&sat_mv"

  * peak differential swing of each resonator node, both tones together
  foreach node v2a v3a v2b v3b
    let swing = v(xdut.{$node}p) - v(xdut.{$node}n)
    meas tran swingpp pp swing from=0.2u to=1.2u
    let swingmv = 500 * swingpp
    echo "swing_{$node}_mv = $&swingmv"
  end

  linearize vout
  wrdata tones.txt vout
  echo "code_100 = $code"
.endc
.end
