* stab_crossed: differential and common-mode kicks at the channel codes and both sides of every carry
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 dc {vdd} pulse({vdd} {vdd+0.05} 2n 100p 100p 1n 1)

* code and range pins, 1 kOhm source impedance
vcode code 0 0
vrangesel rangesel 0 0
bd0 d0s 0 v = {vdig} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bd1 d1s 0 v = {vdig} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bd2 d2s 0 v = {vdig} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bd3 d3s 0 v = {vdig} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bd4 d4s 0 v = {vdig} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bd5 d5s 0 v = {vdig} * floor((v(code) + 0.25) / 32)
brange ranges 0 v = {vdig} * v(rangesel)
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rrange ranges range 1k
venable enables 0 {vdig}
renable enables enable 1k

* 100 ohm differential source
vsp sp 0 dc 0 pulse(0 0.1 2n 100p 100p 1n 1)
vsn sn 0 dc 0 pulse(0 -0.1 2n 100p 100p 1n 1)
rsp sp inp 50
rsn sn inn 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* time-step sense
* The filter nodes hold a large DC charge, which hides the ring from the truncation-error control.
* This capacitor sees only the differential output, so the step follows the ring while it lasts
* and grows to tmax once it has died.
esense sense 0 outp outn 1
csense sense 0 1p

.save v(outp) v(outn)
.include benches/hints.inc
.include benches/hints_save.inc

.control
set num_threads=1
set ringing = 0
set bad = 0

foreach sel 0 1

  * hint levels of this range, then the deck re-read with them
  * This repeats hints_setup.inc per range, because an include can't sit inside a loop and
  * range H's units need their own levels here.
  option klu noinit itl1=300
  alter vrangesel dc = $sel
  op
  if v(xdut.x.vbna) < 0.2
    echo "stab: the operating point at range $sel has the bias off (vbna $&v(xdut.x.vbna) V)"
    quit 1
  end
  alterparam hint_range = $sel
  alterparam hint_a = $&v(xdut.v2ap)
  alterparam hint_b = $&v(xdut.v2bp)
  alterparam hint_f2a = $&v(xdut.x.xa.f2)
  alterparam hint_f3a = $&v(xdut.x.xa.f3)
  alterparam hint_f2b = $&v(xdut.x.xb.f2)
  alterparam hint_f3b = $&v(xdut.x.xb.f3)
  alterparam hint_vbna = $&v(xdut.x.vbna)
  alterparam hint_vbnb = $&v(xdut.x.vbnb)
  alterparam hint_vbnc = $&v(xdut.x.vbnc)
  alterparam hint_vcm = $&v(xdut.x.vcm)
  alterparam hint_vcas = $&v(xdut.x.vcas)
  alterparam hint_src_g1a = $&v(xdut.x.xa.xg1h.sa)
  alterparam hint_drn_g1a = $&v(xdut.x.xa.xg1h.cn)
  alterparam hint_src_g2a = $&v(xdut.x.xa.xg2h.sa)
  alterparam hint_drn_g2a = $&v(xdut.x.xa.xg2h.cn)
  alterparam hint_src_g1b = $&v(xdut.x.xb.xg1h.sa)
  alterparam hint_drn_g1b = $&v(xdut.x.xb.xg1h.cn)
  alterparam hint_src_g2b = $&v(xdut.x.xb.xg2h.sa)
  alterparam hint_drn_g2b = $&v(xdut.x.xb.xg2h.cn)
  reset
  destroy all
  * trtol = 2 keeps the step near a twelfth of a period while the filter rings
  option klu noinit itl1=300 trtol=2
  alter vrangesel dc = $sel

  * centre frequency at the two end codes; 1/f0 is close to linear in the code
  alter vsp ac = 0.5
  alter vsn ac = -0.5
  foreach code 0 63
    alter vcode dc = $code
    ac dec 20 10e6 2e9
    let g = db(v(outp) - v(outn))
    meas ac gmax max g
    let gtop = g - gmax + 0.5
    meas ac fa when gtop=0 rise=1
    meas ac fb when gtop=0 fall=LAST
    let tmp = sqrt(fa * fb)
    set f$code = "$&tmp"
    destroy
  end
  if $f63 >= $f0
    echo "stab: range $sel, code 63 does not tune below code 0 ($f63 and $f0 Hz)"
    set bad = 1
  end

  * kick at 2 ns
  * A ring counts when the late window keeps more than half the peak to peak of the early one. The
  * differential output is judged 2 to 4 and 22 to 24 periods after the kick, and the node common
  * modes at fixed times, 50 to 250 ns and 450 to 650 ns after the kick, so that each window holds
  * a whole period of a 5 MHz ring.
  * codes either side of every carry, and the channel codes of this range with two neighbours each
  * side, placed by 1/f0 being close to linear in the code (the ac bench's search landed up to two
  * codes away from this estimate at ff_hot_low_supply)
  if $sel = 0
    set channels = ( 48e6 100e6 )
  else
    set channels = ( 287e6 )
  end
  set extra = ( )
  foreach channel $channels
    let tmp = floor(63 * (1 / $channel - 1 / $f0) / (1 / $f63 - 1 / $f0) + 0.5)
    if tmp < 0
      let tmp = 0
    end
    if tmp > 63
      let tmp = 63
    end
    let below = tmp - 1
    let above = tmp + 1
    let further = tmp - 2
    let beyond = tmp + 2
    set extra = ( $extra "$&further" "$&below" "$&tmp" "$&above" "$&beyond" )
  end
  echo "range $sel channel codes and neighbours: $extra"
  setplot const
  let stab_visited = vector(64) * 0
  foreach pick 0 1 2 3 4 7 8 15 16 31 32 47 48 55 56 59 60 61 62 63 $extra
    if $pick < 0
      continue
    end
    if $pick > 63
      continue
    end
    if const.stab_visited[$pick] > 0
      continue
    end
    let const.stab_visited[$pick] = 1
    let code = $pick
    alter vcode dc = $&code
    let period = 1 / $f0 + code / 63 * (1 / $f63 - 1 / $f0)
    * A step below one period leaves at least two points in each differential window.
    let tmax = 5n
    if 0.8 * period < tmax
      let tmax = 0.8 * period
    end
    let tstop = 652n
    if 2n + 24 * period > tstop
      let tstop = 2n + 24 * period
    end
    let w1a = 2n + 2 * period
    let w1b = 2n + 4 * period
    let w2a = 2n + 22 * period
    let w2b = 2n + 24 * period
    tran $&tmax $&tstop 0 $&tmax

    let vd = v(outp) - v(outn)
    meas tran d1 pp vd from=$&w1a to=$&w1b
    meas tran d2 pp vd from=$&w2a to=$&w2b
    let ratio = d2 / d1
    let ring = ratio gt 0.5

    * Slow common-mode settling after the supply kick is not ringing: a node's common mode
    * counts only when it also keeps more than 0.1 mV peak to peak in the late window.
    let late = 0
    foreach node 2a 3a 2b 3b
      let cm = (v(xdut.v{$node}p) + v(xdut.v{$node}n)) / 2
      meas tran early pp cm from=52n to=252n
      meas tran cmlate pp cm from=452n to=652n
      let ring = ring + (cmlate gt 0.5 * early) * (cmlate gt 0.1m)
      if cmlate > late
        let late = cmlate
      end
    end
    let points = length(time)
    echo "range $sel code $&code: differential $&d1 to $&d2 V, common mode late $&late V, $&points points"

    if ring > 0
      let tmp = $ringing + 1
      set ringing = "$&tmp"
      echo "ringing at range $sel code $&code"
    end
    destroy
  end
end

if $bad = 0
  echo "ringing_codes = $ringing"
end
.endc
.end
