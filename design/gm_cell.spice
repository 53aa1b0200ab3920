* gm_cell
* The inner nets are ports, so the schematic units can carry wire loads on them.
.subckt gm_cell inp inn outp outn vcmfb vbn vcas en enb vdd vss sa sb ma mb cn cp gl gt k=1
.param wi={24*k} wc={96*k} wka={80*k} wkx={40*k} wt={320*k} wl={576*k} wf={sqrt(190*k)}
.param n4={max(2, 2*floor(2*k+0.5))} n8={max(2, 2*floor(4*k+0.5))} n16={max(2, 2*floor(8*k+0.5))}
.param n32={max(2, 2*floor(16*k+0.5))}

* input pair
* A wider pair lowers Vgs but bends the quad's cancellation: 48 um gave -25 dBc against -33 dBc at 24 um.
XM1 cn inp sa vss sky130_fd_pr__nfet_01v8_lvt W={wi} L=0.15 nf={n8} ad={0.145*wi} as={0.29*wi*(n8/2+1)/n8} pd={wi+0.29*n8} ps={(n8+2)*(wi/n8+0.29)}
XM2 cp inn sb vss sky130_fd_pr__nfet_01v8_lvt W={wi} L=0.15 nf={n8} ad={0.145*wi} as={0.29*wi*(n8/2+1)/n8} pd={wi+0.29*n8} ps={(n8+2)*(wi/n8+0.29)}

* cascodes
XM16 outn vcas cn vss sky130_fd_pr__nfet_01v8_lvt W={wc} L=0.15 nf={n8} ad={0.145*wc} as={0.29*wc*(n8/2+1)/n8} pd={wc+0.29*n8} ps={(n8+2)*(wc/n8+0.29)}
XM17 outp vcas cp vss sky130_fd_pr__nfet_01v8_lvt W={wc} L=0.15 nf={n8} ad={0.145*wc} as={0.29*wc*(n8/2+1)/n8} pd={wc+0.29*n8} ps={(n8+2)*(wc/n8+0.29)}

* triode quad
XM3 sa inp ma vss sky130_fd_pr__nfet_01v8_lvt W={wka} L=0.15 nf={n8} ad={0.145*wka} as={0.29*wka*(n8/2+1)/n8} pd={wka+0.29*n8} ps={(n8+2)*(wka/n8+0.29)}
XM4 ma inn sb vss sky130_fd_pr__nfet_01v8_lvt W={wka} L=0.15 nf={n8} ad={0.145*wka} as={0.29*wka*(n8/2+1)/n8} pd={wka+0.29*n8} ps={(n8+2)*(wka/n8+0.29)}
XM5 sa inn mb vss sky130_fd_pr__nfet_01v8_lvt W={wkx} L=0.15 nf={n4} ad={0.145*wkx} as={0.29*wkx*(n4/2+1)/n4} pd={wkx+0.29*n4} ps={(n4+2)*(wkx/n4+0.29)}
XM6 mb inp sb vss sky130_fd_pr__nfet_01v8_lvt W={wkx} L=0.15 nf={n4} ad={0.145*wkx} as={0.29*wkx*(n4/2+1)/n4} pd={wkx+0.29*n4} ps={(n4+2)*(wkx/n4+0.29)}

* split tails
* Twice the width of the first cut at the same current, which takes 40 mV off their Vdsat at ss_hot.
XM7 sa gt vss vss sky130_fd_pr__nfet_01v8 W={wt} L=0.5 nf={n32} ad={0.145*wt} as={0.29*wt*(n32/2+1)/n32} pd={wt+0.29*n32} ps={(n32+2)*(wt/n32+0.29)}
XM8 sb gt vss vss sky130_fd_pr__nfet_01v8 W={wt} L=0.5 nf={n32} ad={0.145*wt} as={0.29*wt*(n32/2+1)/n32} pd={wt+0.29*n32} ps={(n32+2)*(wt/n32+0.29)}

* loads
XM9 outn gl vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L=1 nf={n16} ad={0.145*wl} as={0.29*wl*(n16/2+1)/n16} pd={wl+0.29*n16} ps={(n16+2)*(wl/n16+0.29)}
XM10 outp gl vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wl} L=1 nf={n16} ad={0.145*wl} as={0.29*wl*(n16/2+1)/n16} pd={wl+0.29*n16} ps={(n16+2)*(wl/n16+0.29)}

* common-mode feedforward to the load gates
XC1 outp gl sky130_fd_pr__cap_mim_m3_1 w={wf} l={wf}
XC2 outn gl sky130_fd_pr__cap_mim_m3_1 w={wf} l={wf}

* enable
XM11 gt en vbn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 gt enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 gl en vcmfb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 gl enb vcmfb vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 gl en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
