* gm_unit
* gm_cell with estimated wire loads, for the units simulated as schematics. The integrator
* instantiates gm_cell itself, because its extraction carries the wiring.
.subckt gm_unit inp inn outp outn vcmfb vbn vcas en enb vdd vss k=1
X inp inn outp outn vcmfb vbn vcas en enb vdd vss sa sb ma mb cn cp gl gt gm_cell k={k}

* estimated wire loads
CWSA sa vss {2f+8f*k}
CWSB sb vss {2f+8f*k}
CWMA ma vss {2f+4f*k}
CWMB mb vss {2f+4f*k}
CWCN cn vss {2f+6f*k}
CWCP cp vss {2f+6f*k}
CWGL gl vss {5f+15f*k}
CWGT gt vss {5f+10f*k}
.ends
