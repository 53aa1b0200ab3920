* buffer
.subckt buffer inp inn outp outn vbn enb vdd vss

* followers, body on source in their own p-well
XMFP dp inp outp outp sky130_fd_pr__nfet_01v8 W=400 L=0.25 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XMFN dn inn outn outn sky130_fd_pr__nfet_01v8 W=400 L=0.25 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* drain switches
* Off in power-down, so a companion filter driving the mixer input finds no path through the
* followers. L = 0.35 because at 0.15 the off switch leaked 5 uA into a pin held at 0 V at ff_hot.
XSP dp enb vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.35 nf=32 ad=23.2 as=24.65 pd=169.28 ps=178.56
XSN dn enb vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.35 nf=32 ad=23.2 as=24.65 pd=169.28 ps=178.56

* p-well to deep n-well junctions, estimated
* A p-well of 38 x 16 um with a tap ring, 610 um2 and 108 um per side. The kit's pw2dn diode model
* stopped ngspice's transient with a time step too small in the start-up bench, so the junction is
* carried as its capacitance at 1.35 V reverse (186 fF at tt, 213 fF at ss_cold, 149 fF at ff_hot,
* from that model by AC) until the buffer is drawn and extracted.
CJP outp vdd 190f
CJN outn vdd 190f

* current sinks, 20 tail units
XMSP outp vbn vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.32
XMSN outn vbn vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.32

.ends
