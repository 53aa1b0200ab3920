* cmfb: loop gain of the four common-mode loops, each broken at its CMFB sense input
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

* 100 ohm differential source, with no signal: the loop injections are the only AC sources
vsp sp 0 dc 0 ac 0
vsn sn 0 dc 0 ac 0
rsp sp inp 50
rsn sn inn 50

* filter: every inner connection closed as in nonet, except the CMFB sense inputs
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0
+ v2ap v2an v3ap v3an v3ap v3an v2ap v2an v2ap v2an s2ap s2an s3ap s3an
+ v2bp v2bn v3bp v3bn v3bp v3bn v2bp v2bn v2bp v2bn s2bp s2bn s3bp s3bn
+ nonet_open

* mixer model
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* loop breaks: each sense input follows its node through a 0 V source, which carries the
* common-mode injection of its loop; the sense resistors still load the node through it
vs2ap s2ap v2ap dc 0 ac 0
vs2an s2an v2an dc 0 ac 0
vs3ap s3ap v3ap dc 0 ac 0
vs3an s3an v3an dc 0 ac 0
vs2bp s2bp v2bp dc 0 ac 0
vs2bn s2bn v2bn dc 0 ac 0
vs3bp s3bp v3bp dc 0 ac 0
vs3bn s3bn v3bn dc 0 ac 0

.include benches/hints_open.inc

.save v(v2ap) v(v2an) v(s2ap) v(s2an) v(v3ap) v(v3an) v(s3ap) v(s3an)
.save v(v2bp) v(v2bn) v(s2bp) v(s2bn) v(v3bp) v(v3bn) v(s3bp) v(s3bn)

.include benches/hints_open_setup.inc

.control
set num_threads=1
* Sparse rather than KLU for the loops' operating points: with KLU, range L at code 63 at ff_cold
* failed gmin and source stepping and then ngspice's transient operating point.
option sparse
set pm = 1000
set gainmin = 1000
set wrong = 0
set worst = "none"
set wkind = 0
set wf = 0
set runs = 0

* loop names are the node and the biquad, as in the pin names: 2a is node 2 of biquad A
foreach lp 2a 3a 2b 3b
  * injection on this loop's sense input only; the other three loops stay closed
  foreach other 2a 3a 2b 3b
    alter vs{$other}p ac = 0
    alter vs{$other}n ac = 0
  end
  alter vs{$lp}p ac = 1
  alter vs{$lp}n ac = 1
  set thiswrong = 0
  foreach sel 0 1
    alter vrangesel dc = $sel
    foreach code 0 63
      let level = $code / 63
      alter vall dc = $&level
      ac dec 50 1e3 2e9

      * return ratio of the common mode; positive at low frequency for negative feedback
      let loop = -(v(v{$lp}p) + v(v{$lp}n)) / (v(s{$lp}p) + v(s{$lp}n))
      let mag = db(loop)
      let ph = 180 / pi * cph(loop)
      let n = length(mag)
      let nm1 = n - 1
      let nm2 = n - 2
      let relow = real(loop[0])
      let glow = mag[0]
      let ghigh = mag[nm1]
      if glow < $gainmin
        set gainmin = "$&glow"
      end

      * every 0 dB crossing between two points, phase and frequency interpolated on the gain
      let ma = mag[0,$&nm2]
      let mb = mag[1,$&nm1]
      let pa = ph[0,$&nm2]
      let pb = ph[1,$&nm1]
      let fa = real(frequency[0,$&nm2])
      let fb = real(frequency[1,$&nm1])
      let isx = (ma * mb le 0) * (ma ne mb)
      let fr = ma / (ma - mb + (ma eq mb))
      let pc = pa + (pb - pa) * fr
      let fc = fa * exp(fr * ln(fb / fa))
      * the margin is the distance of the unwrapped phase from +-180 degrees, negative beyond it
      let mc = isx * (180 - abs(pc)) + (1 - isx) * 1000
      let nx = 0
      let margin = 1000
      let fworst = 0
      let k = 0
      while k < length(mc)
        if isx[k] > 0
          let nx = nx + 1
          if mc[k] < margin
            let margin = mc[k]
            let fworst = fc[k]
          end
        end
        let k = k + 1
      end

      * ngspice lowercases what set stores, so the unit words stay in echo lines;
      * kind: 0 measured crossing, 1 wrong sign, 2 no crossing, 3 still above 0 dB at 2 GHz
      let fmhz = fworst / 1e6
      set kind = 0
      if relow le 0
        * positive feedback: the loop has no phase margin at all, so it counts as 0 degrees
        set thiswrong = 1
        set kind = 1
        let margin = 0
        echo "loop $lp range $sel code $code: wrong sign, real part $&relow at 1 kHz, so margin 0"
      else
        if nx = 0
          * no crossing in the sweep: the margin was not measured, so it counts as 0 degrees
          set kind = 2
          let margin = 0
          echo "loop $lp range $sel code $code: no 0 dB crossing from 1 kHz to 2 GHz, gain $&glow to $&ghigh dB, so margin 0"
        else
          if ghigh > 0
            * still above 0 dB at 2 GHz: a later crossing would be missed, so it counts as 0 degrees
            set kind = 3
            let margin = 0
            echo "loop $lp range $sel code $code: gain $&ghigh dB at 2 GHz, above 0 dB, so margin 0"
          end
        end
      end
      echo "loop $lp range $sel code $code: gain $&glow dB at 1 kHz, $&nx crossings, worst at $&fmhz MHz, phase margin $&margin"
      if margin < $pm
        set pm = "$&margin"
        set worst = "loop $lp range $sel code $code"
        set wkind = $kind
        set wf = "$&fmhz"
      end
      let tmp = $runs + 1
      set runs = "$&tmp"
      destroy
    end
  end
  * a loop counts once, however many of its range and code settings have the wrong sign
  let tmp = $wrong + $thiswrong
  set wrong = "$&tmp"
end
* 4 loops, 2 ranges, 2 codes: fewer runs than that is a bench that did not run, and fails
if $runs < 16
  echo "only $runs of 16 loop runs were measured"
  set pm = 0
  set gainmin = 0
  set wrong = 4
end
if $wkind = 0
  echo "worst loop: $worst, crossover $wf MHz"
end
if $wkind = 1
  echo "worst loop: $worst, wrong sign"
end
if $wkind = 2
  echo "worst loop: $worst, no 0 dB crossing from 1 kHz to 2 GHz"
end
if $wkind = 3
  echo "worst loop: $worst, above 0 dB at 2 GHz"
end
echo "pm_deg = $pm"
echo "dc_gain_db = $gainmin"
echo "wrong_sign_loops = $wrong"
.endc
.end
