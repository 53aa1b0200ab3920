* bias
.subckt bias vbn_a vbn_b vbn_c vcm vcasc en enb vdd vss rcm1=60 rcm2=20 rcs=21

* beta multiplier core
XM1 foot1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2a foot2 ngate degen vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2b foot2 ngate degen vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2c foot2 ngate degen vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2d foot2 ngate degen vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR1 degen vss vss sky130_fd_pr__res_high_po_1p41 l=8

* core cascodes
* At L = 0.15 the drain of M2 would otherwise follow vdd and DIBL would move the current by 14% over the
* supply range. The cascodes are lvt at L = 1 and their gate is a regular-Vt diode, so about 0.13 V stays
* across M1 and M2 even at zero current and the core has no second state with M1 in triode.
XM3 ngate vcas foot1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 pgate vcas foot2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos mirror
XM5 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM6 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* current limit, half scale
* Every line below the core takes the smaller of the core's current and this limit, which no poly
* sets. The core's current goes as 1/R squared, and at 1.62 V and 105 C with low poly it put the
* loads in triode. The nfet with its gate on en (vdd while the filter runs) makes the limit rise
* steeply with the supply, so it stays clear of the core at every locked corner but ss_hot, where it
* takes 7% off. The pfet term is subtracted because it grows more from ss to ff than the nfet does:
* without it ff at 1.62 V kept 19% more current than ss and lost its gain. Both branches take their
* gates from the enable decode, so they stop in power-down.
XM35 plim plim vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM36 plim en vss vss sky130_fd_pr__nfet_01v8 W=1.54 L=4 ad=0.447 as=0.447 pd=3.7 ps=3.7
XM40 nlim plim vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM41 nlim nlim vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM42 bn enb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.12 L=4 ad=0.325 as=0.325 pd=2.82 ps=2.82
XM43 bn bn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM44 nlim bn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* excess of the core's current over the limit
XM30 over pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM31 over nlim vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM32 over over vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core's current less the excess, back at full scale
XM33 nmin pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM37 nmin over vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM38 nmin nmin vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7.86 um rather than 8 takes out the mirror's own 1.7% gain at tt, where the limit is idle.
XM39 pmin nmin vss vss sky130_fd_pr__nfet_01v8 W=7.86 L=2 nf=2 ad=1.14 as=2.28 pd=8.44 ps=16.88
XM34 pmin pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* cascode gate
XM7 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM8 vcas vcas vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail replica
* A diode over a device of a third its width: n1 settles near the tail's overdrive.
XM9 g1 pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM10 g1 g1 n1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM21 n1 g1 vss vss sky130_fd_pr__nfet_01v8 W=5.33 L=0.5 ad=1.546 as=1.546 pd=11.24 ps=11.24

* pair replica
* At the pair's current density, standing on a copy of n1: a is the lowest vcm that keeps the
* tails saturated.
XM22 a pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM24 a a n2 vss sky130_fd_pr__nfet_01v8_lvt W=1.2 L=0.15 ad=0.348 as=0.348 pd=3.18 ps=3.18
XM25 n2 g1 vss vss sky130_fd_pr__nfet_01v8 W=5.33 L=0.5 ad=1.546 as=1.546 pd=11.24 ps=11.24

* load replica
* A diode under a device of a third its width: c sits one load overdrive below vdd, the highest
* vcm that keeps the loads saturated.
XM26 c d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.6 L=1 ad=2.784 as=2.784 pd=20.38 ps=20.38
XM27 d d c vdd sky130_fd_pr__pfet_01v8_lvt W=28.8 L=1 nf=2 ad=4.176 as=8.352 pd=29.98 ps=59.96
XM28 d vbn_c vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm divider
* The tap sits a quarter of the way up from a: at ss_hot the loads' output conductance rises
* steeply as their margin shrinks, and their loss sets the filter's gain there.
XR2 c vcm vss sky130_fd_pr__res_high_po_0p35 l={rcm1}
XR3 vcm a vss sky130_fd_pr__res_high_po_0p35 l={rcm2}
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* cascode gate line
* One I*R above a copy of vcm from a second divider, which carries the line current, so that vcm
* itself carries none.
XR4 c x vss sky130_fd_pr__res_high_po_0p35 l={2*rcm1}
XR5 x a vss sky130_fd_pr__res_high_po_0p35 l={2*rcm2}
* The cascode line keeps the core's current, because limited it took 9 mV off the pair's margin at
* ss_hot.
XM20 vcasc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR8 vcasc x vss sky130_fd_pr__res_high_po_0p35 l={rcs}
XC2 vcasc vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail gate lines
XM11 vbn_a pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM12 vbn_b pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57.4 L=2 nf=11 ad=9.08 as=9.08 pd=66.1 ps=66.1
XM13 vbn_c pmin vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM14 vbn_a vbn_a vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM15 vbn_b vbn_b vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM16 vbn_c vbn_c vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
CW1 g1 vss 5f
CW2 n1 vss 5f
CW3 a vss 5f
CW4 n2 vss 5f
CW5 c vss 5f
CW6 d vss 5f
CW7 pgate vss 20f
CW8 ngate vss 5f
CW9 pmin vss 20f
CW10 plim vss 5f
CW11 nmin vss 5f

* start-up
* The inverter watches vcas rather than ngate, because ngate floats up to vdd when the core is off.
XM17 kick vcas kvdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 kick vcas vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 pgate kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* The start-up inverter loses its supply, or it would restart the core against the pull-up. The
* limited mirror line goes to vdd with the core's.
XM50 pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM51 ngate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 kvdd enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53 kick enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM54 vbn_a enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM55 vbn_b enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM56 vbn_c enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM57 a enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; vcm and its replicas to ground
XM58 d en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM59 pmin en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
