* The cells of bench noise
* ota, a flat extracted netlist written by hand in the form that signoff extract gives
.subckt ota inp inn outp outn vdd vss
X0 gate_p__1 vdd inp__1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 inn vdd gate_n__1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 outp__1 gate_p tail__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X3 tail__2 gate_p outp tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X4 outn gate_n__2 tail__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X5 outp gate_p__2 tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X6 tail gate_n outn__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X7 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.961 pd=14.94 as=0 ps=0 w=7.05 l=0.5
X8 outp__1 gate_p tail__2 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X9 outn gate_n tail__2 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X10 tail__1 gate_n__2 outn__1 tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 ps=7.47 w=7.05 l=0.5
X11 tail vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.84 pd=4.42 as=0.84 ps=4.42 w=4 l=1
X12 vdd vss tail__2 vdd sky130_fd_pr__pfet_01v8 ad=0.84 pd=4.42 as=0.84 ps=4.42 w=4 l=1
Rw0 gate_p gate_p__1 12.5
Rw1 gate_p gate_p__2 3.25
Rw2 gate_n gate_n__1 12.5
Rw3 gate_n gate_n__2 3.25
Rw4 inp inp__1 1.5
Rw5 outp outp__1 2.1
Rw6 outn outn__1 2.1
Rw7 tail tail__1 0.8
Rw8 tail tail__2 0.8
Cw0 gate_p vss 2.1e-15
Cw1 gate_n vss 2.1e-15
Cw2 outp vss 3.3e-15
Cw3 outn vss 3.3e-15
Cw4 tail untied_substrate 7.4e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ota
