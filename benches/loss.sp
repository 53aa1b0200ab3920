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

* quiet 100 ohm source
rsp inp 0 50
rsn inn 0 50

* filter with both resonators open
* The integrator inputs are held at the vcm of a second bias block, through a copy that draws
* nothing from it. The damping inputs follow their node when vdamp is 1 and are held when it is 0.
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range vdd 0
+ v2ap v2an v3ap v3an hold hold hold hold g2ap g2an v2ap v2an v3ap v3an
+ v2bp v2bn v3bp v3bn hold hold hold hold g2bp g2bn v2bp v2bn v3bp v3bn
+ nonet_open
XBIAS vbna vbnb vbnc vcm vcas vdd 0 bias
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

* operating-point hints
* Without them every operating point of the filter falls back to gmin stepping, over 1000
* iterations each. The levels come from a first operating point at range L, where the idle
* range-H units are held only by leakage; range H converges directly with the same levels.
* The bank bits' terminals take their hints from hints_bank_open.inc.
.param hint_node=1.18 hint_f2a=1.08 hint_f3a=1.08 hint_f2b=1.07 hint_f3b=1.07
+ hint_vbna=0.72 hint_vbnb=0.73 hint_vbnc=0.77 hint_vcm=1.18 hint_vcas=1.44
+ hint_src_g1a=0.9 hint_drn_g1a=1.16 hint_src_g2a=0.84 hint_drn_g2a=1.11
+ hint_src_g1b=0.86 hint_drn_g1b=1.14 hint_src_g2b=0.83 hint_drn_g2b=1.11
.nodeset v(v2ap)={hint_node} v(v2an)={hint_node} v(v3ap)={hint_node} v(v3an)={hint_node}
+ v(v2bp)={hint_node} v(v2bn)={hint_node} v(v3bp)={hint_node} v(v3bn)={hint_node}
.nodeset v(xdut.xa.f2)={hint_f2a} v(xdut.xa.f3)={hint_f3a} v(xdut.xb.f2)={hint_f2b} v(xdut.xb.f3)={hint_f3b}
.nodeset v(xdut.vbna)={hint_vbna} v(xdut.vbnb)={hint_vbnb} v(xdut.vbnc)={hint_vbnc}
+ v(xdut.vcm)={hint_vcm} v(xdut.vcas)={hint_vcas}
.nodeset v(xdut.xa.xg1h.sa)={hint_src_g1a} v(xdut.xa.xg1h.sb)={hint_src_g1a} v(xdut.xa.xg1h.ma)={hint_src_g1a}
+ v(xdut.xa.xg1h.mb)={hint_src_g1a} v(xdut.xa.xg1h.cn)={hint_drn_g1a} v(xdut.xa.xg1h.cp)={hint_drn_g1a}
.nodeset v(xdut.xa.xg2h.sa)={hint_src_g2a} v(xdut.xa.xg2h.sb)={hint_src_g2a} v(xdut.xa.xg2h.ma)={hint_src_g2a}
+ v(xdut.xa.xg2h.mb)={hint_src_g2a} v(xdut.xa.xg2h.cn)={hint_drn_g2a} v(xdut.xa.xg2h.cp)={hint_drn_g2a}
.nodeset v(xdut.xb.xg1h.sa)={hint_src_g1b} v(xdut.xb.xg1h.sb)={hint_src_g1b} v(xdut.xb.xg1h.ma)={hint_src_g1b}
+ v(xdut.xb.xg1h.mb)={hint_src_g1b} v(xdut.xb.xg1h.cn)={hint_drn_g1b} v(xdut.xb.xg1h.cp)={hint_drn_g1b}
.nodeset v(xdut.xb.xg2h.sa)={hint_src_g2b} v(xdut.xb.xg2h.sb)={hint_src_g2b} v(xdut.xb.xg2h.ma)={hint_src_g2b}
+ v(xdut.xb.xg2h.mb)={hint_src_g2b} v(xdut.xb.xg2h.cn)={hint_drn_g2b} v(xdut.xb.xg2h.cp)={hint_drn_g2b}

.include benches/hints_bank_open.inc

.save v(v2ap) v(v2an) v(v3ap) v(v3an) v(v2bp) v(v2bn) v(v3bp) v(v3bn)
.save v(xdut.xa.f2) v(xdut.xa.f3) v(xdut.xb.f2) v(xdut.xb.f3)
.save v(xdut.vbna) v(xdut.vbnb) v(xdut.vbnc) v(xdut.vcm) v(xdut.vcas)
.save v(xdut.xa.xg1h.sa) v(xdut.xa.xg1h.cn) v(xdut.xa.xg2h.sa) v(xdut.xa.xg2h.cn)
.save v(xdut.xb.xg1h.sa) v(xdut.xb.xg1h.cn) v(xdut.xb.xg2h.sa) v(xdut.xb.xg2h.cn)

.control
set num_threads=1
set worst = 0

* hint levels, then the deck re-read with them
option klu itl1=300
op
if v(xdut.vbna) < 0.2
  echo "loss: the first operating point has the bias off (vbna $&v(xdut.vbna) V)"
  quit 1
end
alterparam hint_node = $&v(v2ap)
alterparam hint_f2a = $&v(xdut.xa.f2)
alterparam hint_f3a = $&v(xdut.xa.f3)
alterparam hint_f2b = $&v(xdut.xb.f2)
alterparam hint_f3b = $&v(xdut.xb.f3)
alterparam hint_vbna = $&v(xdut.vbna)
alterparam hint_vbnb = $&v(xdut.vbnb)
alterparam hint_vbnc = $&v(xdut.vbnc)
alterparam hint_vcm = $&v(xdut.vcm)
alterparam hint_vcas = $&v(xdut.vcas)
alterparam hint_src_g1a = $&v(xdut.xa.xg1h.sa)
alterparam hint_drn_g1a = $&v(xdut.xa.xg1h.cn)
alterparam hint_src_g2a = $&v(xdut.xa.xg2h.sa)
alterparam hint_drn_g2a = $&v(xdut.xa.xg2h.cn)
alterparam hint_src_g1b = $&v(xdut.xb.xg1h.sa)
alterparam hint_drn_g1b = $&v(xdut.xb.xg1h.cn)
alterparam hint_src_g2b = $&v(xdut.xb.xg2h.sa)
alterparam hint_drn_g2b = $&v(xdut.xb.xg2h.cn)
reset
destroy all
option klu itl1=300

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
