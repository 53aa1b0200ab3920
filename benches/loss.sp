* loss: node losses against the whole damping, each resonator opened
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

* code and range pins, 1 kOhm source impedance
* One line sets every code bit, because the bench uses codes 0 and 63 only. A code source decoded
* bit by bit walked the bank through the lower codes during source stepping, which failed at
* code 63 at ff_cold.
vall all 0 0
vrangesel rangesel 0 0
bcode codes 0 v = {vdig} * v(all)
brange ranges 0 v = {vdig} * v(rangesel)
rd0 codes d0 1k
rd1 codes d1 1k
rd2 codes d2 1k
rd3 codes d3 1k
rd4 codes d4 1k
rd5 codes d5 1k
rrange ranges range 1k
venable enables 0 {vdig}
renable enables enable 1k

* quiet 100 ohm source
rsp inp 0 50
rsn inn 0 50

* filter with both resonators open
* The integrator inputs are held at the vcm of a second bias block, through a copy that draws
* nothing from it. The damping inputs follow their node when vdamp is 1 and are held when it is 0.
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0
+ v2ap v2an v3ap v3an hold hold hold hold g2ap g2an v2ap v2an v3ap v3an
+ v2bp v2bn v3bp v3bn hold hold hold hold g2bp g2bn v2bp v2bn v3bp v3bn
+ nonet_open
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias
bhold hold 0 v = v(vcm)
vdamp damp 0 dc 1
bg2ap g2ap 0 v = v(hold) + v(damp) * (v(v2ap) - v(hold))
bg2an g2an 0 v = v(hold) + v(damp) * (v(v2an) - v(hold))
bg2bp g2bp 0 v = v(hold) + v(damp) * (v(v2bp) - v(hold))
bg2bn g2bn 0 v = v(hold) + v(damp) * (v(v2bn) - v(hold))

* mixer model
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* test currents into each node
iv2ap 0 v2ap dc 0 ac 0
iv2an 0 v2an dc 0 ac 0
iv3ap 0 v3ap dc 0 ac 0
iv3an 0 v3an dc 0 ac 0
iv2bp 0 v2bp dc 0 ac 0
iv2bn 0 v2bn dc 0 ac 0
iv3bp 0 v3bp dc 0 ac 0
iv3bn 0 v3bn dc 0 ac 0

.include benches/hints_open.inc

.save v(v2ap) v(v2an) v(v3ap) v(v3an) v(v2bp) v(v2bn) v(v3bp) v(v3bn)

.include benches/hints_open_setup.inc

.control
set num_threads=1
set worst = 0

* conductance of one side at 1 MHz, from a differential test current of 1 A
foreach stage a b
  foreach sel 0 1
    alter vrangesel dc = $sel
    foreach code 0 63
      let level = $code / 63
      alter vall dc = $&level
      set share = 0
      foreach damping 1 0
        alter vdamp dc = $damping
        foreach node 2 3
          alter iv{$node}{$stage}p ac = 0.5
          alter iv{$node}{$stage}n ac = -0.5
          ac lin 1 1e6 1e6
          let g = real(1 / (v(v{$node}{$stage}p) - v(v{$node}{$stage}n)))
          set g{$node}{$damping} = "$&g"
          destroy
          alter iv{$node}{$stage}p ac = 0
          alter iv{$node}{$stage}n ac = 0
        end
      end

      * losses on both nodes over the whole damping; node 3's loss damps the resonance as node 2's does
      let loss = $g20 + $g30
      let total = $g21 + $g30
      let share = 100 * loss / total
      let lossms = 1000 * loss
      let dampms = 1000 * ($g21 - $g20)
      echo "biquad $stage range $sel code $code: losses $&lossms mS, damping unit $&dampms mS, share $&share %"
      if share > $worst
        set worst = "$&share"
      end
    end
  end
end
echo "loss_share_pct = $worst"
.endc
.end
