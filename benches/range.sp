* range: centre frequency at codes 0 and 63 of both ranges
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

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
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1

foreach sel 0 1
  alter vrangesel dc = $sel
  foreach code 0 63
    alter vcode dc = $code
    ac dec 200 10e6 2e9
    let g = db(v(outp) - v(outn))
    meas ac gmax max g
    let gtop = g - gmax + 0.01
    meas ac fa when gtop=0 rise=1
    meas ac fb when gtop=0 fall=LAST
    let fpk = sqrt(fa * fb) / 1e6
    if $sel = 0
      if $code = 0
        echo "fl_max_mhz = $&fpk"
      else
        echo "fl_min_mhz = $&fpk"
      end
    else
      if $code = 0
        echo "fh_max_mhz = $&fpk"
      else
        echo "fh_min_mhz = $&fpk"
      end
    end
    destroy
  end
end
.endc
.end
