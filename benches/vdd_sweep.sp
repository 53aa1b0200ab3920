* vdd_sweep: peak gain at codes 0 and 63 of both ranges, supply stepped from 1.62 to 1.98 V
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

* code and range pins from the swept supply, 1 kOhm source impedance
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = v(vdd) * v(b0)
bd1 d1s 0 v = v(vdd) * v(b1)
bd2 d2s 0 v = v(vdd) * v(b2)
bd3 d3s 0 v = v(vdd) * v(b3)
bd4 d4s 0 v = v(vdd) * v(b4)
bd5 d5s 0 v = v(vdd) * v(b5)
brange ranges 0 v = v(vdd) * v(rangesel)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange ranges range 1k
benable enables 0 v = v(vdd)
renable enables enable 1k

* 100 ohm differential source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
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
set lowest = 100
set highest = -100
foreach supply 1.62 1.68 1.74 1.8 1.86 1.92 1.98
  alter vdd dc = $supply
  foreach sel 0 1
    alter vrangesel dc = $sel
    foreach code 0 63
      foreach bit 0 1 2 3 4 5
        let tmp = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
        alter vb$bit dc = $&tmp
      end
      ac dec 100 10e6 2e9
      let g = db(v(outp) - v(outn))
      meas ac gmax max g
      echo "vdd $supply range $sel code $code: peak gain $&gmax dB"
      if gmax < $lowest
        set lowest = "$&gmax"
      end
      if gmax > $highest
        set highest = "$&gmax"
      end
      destroy
    end
  end
end
echo "gain_min_db = $lowest"
echo "gain_max_db = $highest"
.endc
.end
