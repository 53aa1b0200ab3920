* bias
.subckt bias vbn_a vbn_b vbn_c vcm vcasc vdd vss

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

* cascode gate
XM7 vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM8 vcas vcas vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm reference
* vcm is the Vgs of a tail-type diode at the tracking current, scaled by 1.35 with a poly ratio. That Vgs
* moves only about 40 mV over corners because the current rises where the threshold falls, while a divider
* from vdd would move by 10% with the supply.
XM9 vcm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=34 L=2 nf=7 ad=5.634 as=5.634 pd=41.18 ps=41.18
XM10 vcm vsense vss vss sky130_fd_pr__nfet_01v8 W=4.2 L=0.5 ad=1.218 as=1.218 pd=9.58 ps=9.58   ; also sinks the cascode line current
XR2 vcm vsense vss sky130_fd_pr__res_high_po_0p35 l=28.8   ; trims vcm to 1.15 V at tt
XR3 vsense tap1 vss sky130_fd_pr__res_high_po_0p35 l=16
XR4 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=16
XR5 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=16
XR6 tap3 tap4 vss sky130_fd_pr__res_high_po_0p35 l=16
XR7 tap4 vss vss sky130_fd_pr__res_high_po_0p35 l=16
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* cascode gate line, one I*R above vcm
XM20 vcasc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XR8 vcasc vcm vss sky130_fd_pr__res_high_po_0p35 l=6
XC2 vcasc vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* tail gate lines
* Wire estimate is about 5 fF on each internal node. Routing of vbn_a, vbn_b, vbn_c and vcm is top level.
XM11 vbn_a pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM12 vbn_b pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57.4 L=2 nf=11 ad=9.08 as=9.08 pd=66.1 ps=66.1
XM13 vbn_c pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=51 L=2 nf=10 ad=7.395 as=8.874 pd=53.9 ps=64.68
XM14 vbn_a vbn_a vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM15 vbn_b vbn_b vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM16 vbn_c vbn_c vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The inverter watches vcas rather than ngate, because ngate floats up to vdd when the core is off.
XM17 kick vcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 kick vcas vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 pgate kick vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
