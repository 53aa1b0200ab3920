* noise: input-referred noise at 100 MHz
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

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
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.include benches/hints.inc
.include benches/hints_setup.inc

.control
set num_threads=1
* With KLU the operating point converges in gmin or source stepping at every corner, where the
* default solver often fell back to the slow transient operating point. KLU breaks .noise, so the
* noise analysis goes back to the default solver.
option klu
set range = 0
set target = 100e6

.endc
.include benches/search.inc
.control

  * output noise over the gain from the differential source voltage
  option sparse
  noise v(outp, outn) vsp lin 3 99e6 101e6
  setplot previous
  let tmp = onoise_spectrum[1]
  set onoise = "$&tmp"
  option klu
  ac lin 3 99e6 101e6
  let gain = mag(v(outp) - v(outn))
  let vn = 1e9 * $onoise / gain[1]
  echo "vn_100_nv = $&vn"
  echo "code_100 = $code"
  destroy all

  * input noise against frequency at the same code, for the datasheet
  option sparse
  noise v(outp, outn) vsp dec 20 40e6 250e6
  setplot previous
  set spectrum_plot = $curplot
  option klu
  ac dec 20 40e6 250e6
  let vn_spectrum = 1e9 * {$spectrum_plot}.onoise_spectrum / mag(v(outp) - v(outn))
  set wr_singlescale
  wrdata noise_spectrum.txt vn_spectrum
.endc
.end
