* cmfb, a small extracted netlist written by hand in the form that signoff extract gives, beside the ota cases
.subckt cmfb outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss
X0 outp__1 phi2 top_p vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 outn__1 phi2 top_n vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Rw0 outp outp__1 2.2
Rw1 outn outn__1 2.2
Cw0 outp vss 3.0e-15
Cw1 outp__1 phi2 1.0e-15
Cw2 outn vss 3.0e-15
Cw3 outn__1 phi2 1.0e-15
.ends cmfb
