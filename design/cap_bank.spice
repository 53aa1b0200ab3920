* cap_bank
.subckt cap_bank p n d0 d1 d2 d3 d4 d5 vdd vss

* bit 0
XC0P p xp0 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=2 m=2
XC0N n xn0 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=2 m=2
XS0 xp0 d0 xn0 vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   ; Ron x Cb/2 about 6 ps for bits 0 to 3
XD0P xp0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; about 80 kOhm, weak to keep the common-mode load low
XD0N xn0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0P xp0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; an off bit's terminals follow the node, so this conductance damps it
XU0N xn0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1
XC1P p xp1 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=4 m=4
XC1N n xn1 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=4 m=4
XS1 xp1 d1 xn1 vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XD1P xp1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1N xn1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1P xp1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1N xn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2
XC2P p xp2 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=8 m=8
XC2N n xn2 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=8 m=8
XS2 xp2 d2 xn2 vss sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XD2P xp2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N xn2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2P xp2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2N xn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3
XC3P p xp3 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=16 m=16
XC3N n xn3 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=16 m=16
XS3 xp3 d3 xn3 vss sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
XD3P xp3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N xn3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3P xp3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3N xn3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4
XC4P p xp4 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=32 m=32
XC4N n xn4 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=32 m=32
XS4 xp4 d4 xn4 vss sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5   ; on from code 16 only, at a third of code 0's f0 or less
XD4P xp4 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD4N xn4 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4P xp4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4N xn4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5
XC5P p xp5 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=64 m=64
XC5N n xn5 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 mult=64 m=64
XS5 xp5 d5 xn5 vss sky130_fd_pr__nfet_01v8 W=480 L=0.15 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42   ; on from code 32 only, at a fifth; its junctions load every lower code
XD5P xp5 d5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD5N xn5 d5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU5P xp5 d5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU5N xn5 d5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
