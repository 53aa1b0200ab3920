* buffer: follower gain into the mixer model at 100 and 287 MHz
.include design/nonet.spice

* supply and bias
vdd vdd 0 {vdd}
XBIAS vbna vbnb vbnc vcm vcas vdd 0 vdd 0 bias

* differential drive on vcm
vsig sig 0 dc 0 ac 1
binp inp 0 v = v(vcm) + 0.5 * v(sig)
binn inn 0 v = v(vcm) - 0.5 * v(sig)

* buffer and mixer model
XDUT inp inn outp outn vbnc 0 vdd 0 buffer
XRL outp outn 0 sky130_fd_pr__res_high_po w=1 l=1.91
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
op
let iout = -i(vdd)
ac lin 3 100e6 287e6
let g = db(v(outp) - v(outn))
let low = g[0]
let high = g[2]
let worst = min(low, high)
echo "gain_100_db = $&low"
echo "gain_287_db = $&high"
echo "gain_db = $&worst"
.endc
.end
