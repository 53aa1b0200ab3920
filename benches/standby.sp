* standby: supply current and output leakage with enable low
.include design/integrator.spice
.include design/biquad.spice
.include design/nonet.spice

* supply
vdd vdd 0 {vdd}

.include benches/code_pins.inc

* quiet 100 ohm source
rsp inp 0 50
rsn inn 0 50

* filter and mixer model
XDUT inp inn outp outn d0 d1 d2 d3 d4 d5 range enable vdd 0 nonet
rmixp outp mixp 1m
rmixn outn mixn 1m
XRL mixp mixn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP mixp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN mixn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* pin drivers of the leakage test, open until then
* The leakage test drives the filter's own pins with the mixer model taken off, because the mixer
* input is the load that a companion filter shares.
vforcep fp 0 dc 0 pwl(0 0 1 0)
vforcen fn 0 dc 0 pwl(0 0 1 0)
rforcep fp outp 1e12
rforcen fn outn 1e12

.control
set num_threads=1
option klu

* supply current with enable low
* The transient below takes the enable source's waveform rather than its DC value.
alter venable dc = 0
alter @venable[pwl] = [ 0 0 1 0 ]
op
let idd_off = -1e6 * i(vdd)
echo "idd_off_ua = $&idd_off"
destroy all

* current into each output pin, driven 0 to 1.3 V with the other at 0 and at 1.3 V
* Slow ramps rather than a DC sweep, whose points each needed gmin stepping with the filter off.
* At 13 mV/us the pins' capacitance of about 2 pF adds about 26 nA.
alter rmixp r = 1e12
alter rmixn r = 1e12
alter rforcep r = 1m
alter rforcen r = 1m
alter @vforcep[pwl] = [ 0 0 100e-6 1.3 200e-6 1.3 300e-6 0 400e-6 0 ]
alter @vforcen[pwl] = [ 0 0 100e-6 0 200e-6 1.3 300e-6 1.3 400e-6 0 ]
tran 1u 400u
let leak = 1e6 * max(vecmax(abs(i(vforcep))), vecmax(abs(i(vforcen))))
echo "out_leak_ua = $&leak"
.endc
.end
