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
vforcep fp 0 0
vforcen fn 0 0
rforcep fp outp 1e12
rforcen fn outn 1e12

.control
set num_threads=1
option klu

* supply current with enable low
alter venable dc = 0
op
let idd_off = -1e6 * i(vdd)
echo "idd_off_ua = $&idd_off"
destroy all

* current into each output pin, driven 0 to 1.3 V with the other at 0 and at 1.3 V
alter rmixp r = 1e12
alter rmixn r = 1e12
alter rforcep r = 1m
alter rforcen r = 1m
dc vforcep 0 1.3 0.325 vforcen 0 1.3 1.3
let leak = 1e6 * max(vecmax(abs(i(vforcep))), vecmax(abs(i(vforcen))))
set first = "$&leak"
destroy all
dc vforcen 0 1.3 0.325 vforcep 0 1.3 1.3
let leak = max($first, 1e6 * max(vecmax(abs(i(vforcep))), vecmax(abs(i(vforcen)))))
echo "out_leak_ua = $&leak"
destroy all
.endc
.end
