* buffer
.subckt buffer inp inn outp outn vbn vdd vss

* followers, body on source in their own p-well
XMFP vdd inp outp outp sky130_fd_pr__nfet_01v8 W=400 L=0.25 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XMFN vdd inn outn outn sky130_fd_pr__nfet_01v8 W=400 L=0.25 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* p-well to deep n-well junctions
* Area and perimeter estimated for a p-well of 38 x 16 um, two rows of 40 fingers and a tap ring.
XDWP outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=610 perim=108
XDWN outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=610 perim=108

* current sinks, 28 tail units
XMSP outp vbn vss vss sky130_fd_pr__nfet_01v8 W=224 L=0.5 nf=28 ad=32.48 as=34.8 pd=231.12 ps=247.78
XMSN outn vbn vss vss sky130_fd_pr__nfet_01v8 W=224 L=0.5 nf=28 ad=32.48 as=34.8 pd=231.12 ps=247.78

.ends
