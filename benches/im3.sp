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
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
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

  * input devices of every integrator's range-L unit, and the supply
  * The names are the extracted integrator's, where a folded device is named after its drain, gate
  * and source.
  set pairs = ( xl_cn_inp_l_sa xl_cp_inn_l_sb )
  set model = msky130_fd_pr__nfet_01v8_lvt
  foreach stage xa xb
    foreach position xi1 xi2
      foreach device $pairs
        save @m.xdut.x.{$stage}.{$position}.{$device}.{$model}[id]
      end
    end
  end
  save v(outp) v(outn) v(xdut.v2ap) v(xdut.v2an) v(xdut.v3ap) v(xdut.v3an) v(xdut.v2bp) v(xdut.v2bn) v(xdut.v3bp) v(xdut.v3bn) i(vdd)

  * 1 us window after 0.2 us of settling
  * A 200 ps step is 50 points a period. Against 100 ps it moved im3 by 0.03 dB at tt, in half
  * the time.
  tran 200p 1.2u 0.2u 200p
  let vout = v(outp) - v(outn)

  * drain-current swing of the input device that swings most, relative to its mean
  let swing_ratio = 0
  foreach stage xa xb
    foreach position xi1 xi2
      foreach device $pairs
        let drain = @m.xdut.x.{$stage}.{$position}.{$device}.{$model}[id]
        meas tran idmin min drain from=0.2u to=1.2u
        meas tran idmax max drain from=0.2u to=1.2u
        meas tran idavg avg drain from=0.2u to=1.2u
        if (idmax - idmin) / idavg > swing_ratio
          let swing_ratio = (idmax - idmin) / idavg
          let pair_min = 1000 * idmin
          let pair_max = 1000 * idmax
          let pair_avg = 1000 * idavg
        end
      end
    end
  end
  echo "pair_id_min_ma = $&pair_min"
  echo "pair_id_max_ma = $&pair_max"
  echo "pair_id_avg_ma = $&pair_avg"

  * supply current at the test
  meas tran isupply avg i(vdd) from=0.2u to=1.2u
  let idd_test = -1000 * isupply
  echo "idd_test_ma = $&idd_test"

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
