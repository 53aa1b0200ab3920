* cmfb
.subckt cmfb outp outn vcm vcmfb vbn vdd vss

* sense resistors
XR1 outp vs vss sky130_fd_pr__res_high_po w=0.35 l=126   ; 120 kOhm, a third of the first cut's loss on the node
XR2 outn vs vss sky130_fd_pr__res_high_po w=0.35 l=126

* degenerated pair
XM1 x vs s1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 vcmfb vcm s2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XM5 s1 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 s2 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 vcmfb x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
