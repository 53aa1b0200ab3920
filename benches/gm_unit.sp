* gm_unit: Gm/I, IM3, noise factor, excess phase and saturation margin of one range-L unit
.include design/nonet.spice

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias

* load gate line from a scaled replica, so that the loads carry about the tail current
XMR1 gr vbna 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMR2 gr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=28.8 L=1 nf=2 ad=4.176 as=8.352 pd=29.98 ps=59.96

* two tones of 105 mV peak differential each, at 18 and 20 MHz
vt1 t1 0 dc 0 ac 1 sin(0 105m 18e6)
vt2 t2 0 dc 0 sin(0 105m 20e6)
binp inp 0 v = v(vcm) + 0.5 * (v(t1) + v(t2))
binn inn 0 v = v(vcm) - 0.5 * (v(t1) + v(t2))

* unit with its outputs held at a copy of vcm; the output current is read across 1 ohm
XDUT inp inn outp outn gr vbna vcas vdd 0 vdd 0 gm_unit k=1
bhold hold 0 v = v(vcm)
vop outp hold 0
von outn hold 0
hout iout 0 vop 1
hout2 idiff iout von -1

* thermal reference at the simulation temperature
rref tref 0 1k

.control
set num_threads=1
op
let sat1 = @m.xdut.x.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let sat2 = @m.xdut.x.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat3 = @m.xdut.x.xm16.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.x.xm16.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat4 = abs(@m.xdut.x.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = 1000 * min(min(sat1, sat2), min(sat3, sat4))
echo "sat_margin_mv = $&margin"
let tmp = @m.xdut.x.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x.xm8.msky130_fd_pr__nfet_01v8[id]
set current = "$&tmp"
destroy

* Gm over the cell current, and the phase lag at 430 MHz beyond that at 1 MHz
ac lin 3 1e6 430e6
let gain = v(idiff)
let gmcell = mag(gain[0])
let gmi = gmcell / $current
let excess = abs(180 / pi * (cph(gain[2]) - cph(gain[0])))
let gmms = 1000 * gmcell
echo "gm_ms = $&gmms"
echo "gm_per_i = $&gmi"
echo "excess_phase_deg = $&excess"
set gm = "$&gmcell"
destroy

* noise factor: differential output current noise over 8kT Gm
noise v(idiff) vt1 lin 2 10e6 20e6
setplot previous
let tmp = onoise_spectrum[0]^2
set sout = "$&tmp"
destroy all
noise v(tref) vt1 lin 2 10e6 20e6
setplot previous
let kt = onoise_spectrum[0]^2 / 4000
let nf = $sout / (8 * kt * $gm)
echo "noise_factor = $&nf"
destroy all

* IM3 from 0.5 us of the two tones, 2 MHz bins
tran 20p 0.55u 50n 20p
let vout = v(idiff)
linearize vout
let wt = 2 * pi * 2e6 * time
let lower = sqrt(mean(vout * cos(8 * wt))^2 + mean(vout * sin(8 * wt))^2)
let tone1 = sqrt(mean(vout * cos(9 * wt))^2 + mean(vout * sin(9 * wt))^2)
let tone2 = sqrt(mean(vout * cos(10 * wt))^2 + mean(vout * sin(10 * wt))^2)
let upper = sqrt(mean(vout * cos(11 * wt))^2 + mean(vout * sin(11 * wt))^2)
let im3 = 20 * log10(max(lower, upper) / min(tone1, tone2))
echo "im3_dbc = $&im3"
.endc
.end
